Cauquad reference manual
========================

Signal path
-----------

The LO enters at ``lo_p``/``lo_n`` through a 2 x 50 ohm rsil termination whose centre tap goes to a 1 pF cap_cmim only, so a source at any common mode is accepted. Cap_cmim DC blocks of 0.6 pF lead to the bases of a limiting npn13G2 pair, which are biased from ``vb_in`` through 3 kohm rppd. The pair (two Nx = 1 instances a side, 3.5 mA tail) has 86 ohm rsil loads, and two emitter followers (six Nx = 1 instances a side, 5.7 mA each) drive the filter. Each follower sink is kept off the filter input by a 33 ohm rsil, because its 230 fF of drain capacitance would otherwise take most of the follower current at 60 GHz.

The filter is a two-stage type-a polyphase filter. ``in_p`` feeds phases 0 and 90 and ``in_n`` phases 180 and 270, and each output k takes its resistor from input k and its capacitor from input k-1, so Q leads I by 90 degrees. Both stages use 100 ohm rsil resistors (w = 1 um). The stage poles are 44 GHz (C1 = 36.2 fF) and 80 GHz (C2 = 19.9 fF) at nominal RC. In the form-II floorplan only the two outer branches of each stage, the capacitors that feed the I outputs, carry the long interconnect. Their capacitors are shrunk to

.. math::

   C_n = \frac{C}{1 + \omega_k^2 L C}

so that the branch reactance equals that of C at the compensation frequency of the stage. The compensation frequencies are 75 GHz (stage 1) and 60 GHz (stage 2), chosen by a sweep over band and corners. The sweep balances the IRR at the band edges of the RC extremes against the ripple at nominal RC. Until the core is drawn, ``ip/ppf_core.spice`` carries 5 pH in series with each Cn (12 um of 2 um TopMetal2 by Grover's formula) and 1 fF of wiring on every filter node. A dummy resistor and a dummy capacitor stand at each end of each row.

Each buffer couples the filter output through 30 fF of cap_cmim, which in series with about 20 fF of base passes only 0.4 of the base capacitance spread to the filter. The bases are re-biased from ``vb_buf`` through 5 kohm rppd. The pair is two Nx = 1 instances a side with a 3 mA sg13_lv_nmos tail (W x L = 120 um2), and it is over-neutralized with 4.5 fF cross-coupled capacitors. The loads are the coil of ``ip/coil.spice`` (182 pH, Q = 10 at 60.5 GHz) shunted by 201 ohm of rppd, which gives about 150 ohm a side and a loaded Q near 2.

In both the input pair and the buffers a 15 ohm rsil separates the emitters from the tail sink. It keeps the sink's drain capacitance from loading the common emitter node at 2f. Without it, the common mode at 2f that the followers put on the filter input mixes with the fundamental in the compressed buffers and moves the I/Q phase by about 1 degree at tt (see ``doc/notes/large-signal-phase-error.md``).

Bias
----

``lo_bias`` takes the 100 uA reference into a single-finger sg13_lv_nmos diode (w = 8.2 um, L = 0.5 um). Every current sink on ``vtail`` uses L = 0.5 um and 10 um fingers at 12.5 uA per um of width. The diode reaches ``vtail`` through a 20 kohm and 10 pF filter. A cascoded NMOS copy feeds a PMOS mirror, which sources about 280 uA into each of two VBE-multiplier shunts (an npn13G2 with an rppd offset resistor from collector to base and a partly fixed, partly VBE-derived offset current). Each sets its base bias output about 0.41 V above a VBE, and each output has its own 1 kohm and 10 pF filter. The shunt is a single-transistor local loop with no amplifier. A 20 uA load step on it settles with no ringing, and the whole block follows ``iref`` with no self-biased loop, so no start-up row applies.

Levels at the operating point (schematic, lo off):

.. list-table::
   :header-rows: 1

   * - Node
     - tt
     - slow_cold
     - fast_hot
   * - vtail
     - 0.449 V
     - 0.506 V
     - 0.391 V
   * - vb_in / vb_buf
     - 1.21 V
     - 1.24 V
     - 1.17 V
   * - buffer tail sink, V_DS
     - 0.294 V
     - 0.284 V
     - 0.301 V
   * - follower sink, V_DS
     - 0.294 V
     - 0.269 V
     - 0.312 V
   * - supply current
     - 21.2 mA
     - 20.6 mA
     - 21.8 mA

Testbenches
-----------

Every bench is a plain ngspice deck in ``benches/``. ``benches/harness.spice`` places the top level between the LO source and two mixer quads. The source is 2 x 50 ohm from 0 V common mode, with 0.503 V peak open-circuit differential amplitude (-5 dBm available), whose amplitude rises over 100 ps with a raised cosine. Each output drives ``benches/mixer_load.spice``, a quad of sg13_lv NMOS (W = 8 um, L = 0.13 um, with junction areas) with its own transconductor and IF loads on a separate supply, so that the mixer current is not counted as IP power. VCC is ``{vdd}``, and the 100 uA reference is a DC current from VCC into ``iref``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - quad60
     - transient to 2 ns at 60.5 GHz
     - irr_db, power_mw, follower_min_ma, amplitude_i_mv, amplitude_q_mv
   * - quad
     - transients to 2 ns at 57, 60.5 and 64 GHz
     - irr_min_schematic_db (irr_min_db once the core is extracted), swing_min_mvpp, vce_peak_v
   * - psr
     - AC from VCC, 1 kHz to 200 MHz, lo off; lo-on transients at vdd and vdd + 10 mV, and to 12 ns with ripple tones
     - psr_direct_i_db, psr_direct_q_db, psr_slow_i_db, psr_slow_q_db, psr_tone_100mhz_i_db and the other tones, psr_lo_db, psr_min_db
   * - s11
     - AC, 57 to 64 GHz
     - s11_max_db
   * - noise
     - .noise at 60.5 GHz (lo off) and a transient for the carrier
     - floor_dbc_hz, an estimate

Measurements
------------

``cauquad/irr.py`` takes the fundamental phasor of each differential output over the whole periods that fit between 1.2 ns and the end of the run, after interpolating onto 64 points a period. With alpha = abs(Q/I) and theta = arg(Q/I) - 90 degrees,

.. math::

   \mathrm{IRR} = 10 \log_{10} \frac{1 + 2\alpha\cos\theta + \alpha^2}{1 - 2\alpha\cos\theta + \alpha^2}

so swapped outputs give a negative IRR. Swing is the peak-to-peak of each differential output over the same window, and power is VCC times the mean supply current there. The follower current is the sum of the emitter currents of each follower's instances.

The supply rejection figure ``psr_min_db`` is the worst of three measures. The first is the small-signal transfer from VCC to each differential output with the LO off, which only mismatch makes finite. The other two hold the LO on. For slow ripple, the output phasors are taken at vdd and at vdd + 10 mV, each from its own operating point, and half their difference per volt is each sideband at LO +- ripple relative to the ripple. For fast ripple, 5 mV tones at 100 and 200 MHz ride on VCC together for 12 ns, and the sidebands at LO +- 100 MHz and LO +- 200 MHz are taken over the last 10 ns, which hold whole periods of the LO, of both tones and of every sideband. ``psr_lo_db`` is the worst lo-on figure. The tones bind. At tt with no mismatch they give 26.1 dB against 33.2 dB for slow ripple, and over 30 seeds 25.4 to 26.7 dB, where the lo-off transfer stays above 57 dB.

The noise floor is an estimate, because ngspice has no periodic noise analysis. The output noise density at 60.5 GHz at the operating point with the LO off is set against the carrier power of a transient run. The kit's r3_cmc resistors are not silent in .noise. ``make resistor-noise`` runs ``benches/resistor_noise.spice``, a lone rsil (100 ohm at tt) and rppd (327 ohm), and their output noise density equals the thermal noise of their resistance, 4kTR, to within 0.1 % at tt, slow_cold and fast_hot (1.29 nV per root hertz for the rsil at tt).
