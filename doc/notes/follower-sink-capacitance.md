# Follower sink capacitance cut the followers off

A 6 mA sg13_lv_nmos sink (w = 480 um, L = 0.5 um) has about 230 fF on its drain, 150 fF of it overlap and intrinsic. At 60.5 GHz that is 11 ohm in parallel with the 20 to 25 ohm filter input, so each follower had to source far more than its bias. In a block run of lo_input at tt the followers cut off (least emitter current -0.08 mA) and the output was about 200 mVpp.

Fix: a 33 ohm rsil between each follower emitter and its sink. The output rose to 300 mVpp at tt and the least emitter current to 0.9 mA. A shorter sink does not help, because at the same vtail an L = 0.13 um device carries less current per um. The drop across the resistor is what sets the sink headroom at slow_cold (0.269 V in the whole circuit).

The series resistor has since been replaced by a tank of a coil and a cap_cmim, which isolates the drain capacitance without a dc drop (see the note on follower sink isolation).
