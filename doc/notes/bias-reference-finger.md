# Reference diode finger width set the tails 18 % high

The first bias contract put the 100 uA reference into an sg13_lv_nmos diode of w = 8 um in two 4 um fingers. The sinks use 10 um fingers, and the narrow fingers have another threshold, so a w = 240 um sink carried 3.55 mA in place of 3.0 mA. In lo_input that extra current broke the slow_cold sink headroom behind the 33 ohm series resistors.

Fix: the reference is one 8.2 um finger. A test sink of w = 240 um at V_DS = 0.4 V then carries 3.01, 2.96 and 3.06 mA at tt, slow_cold and fast_hot. A single 10 um finger runs at a lower density and gives only 2.37 mA.
