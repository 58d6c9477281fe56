Cauquad datasheet
=================

Cauquad is a 60 GHz quadrature LO generator for the transmitter of a 57 to 64 GHz radio in IHP SG13G2. A differential LO enters a limiting npn13G2 input stage, whose emitter followers drive a two-stage type-a RC polyphase filter in the form-II floorplan, in which the inductance of each drawn crossing segment is compensated at its capacitor. Two tuned npn13G2 buffers restore the level and drive the gates of the I and Q mixer switching quads, with Q leading I by 90 degrees. A bias block mirrors a 100 uA reference into every tail and base bias node. The main figure is the image rejection ratio (IRR), which must be at least 30 dB from 57 to 64 GHz at every corner with the filter core drawn and extracted. The circuit and its testbenches are described in the reference manual.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vcc``, ``gnd``
     - supply
     - 1.43 to 1.58 V
   * - ``iref``
     - input
     - 100 uA reference current from VCC
   * - ``lo_p``, ``lo_n``
     - input
     - LO at -5 dBm from a 100 ohm differential source, any common mode
   * - ``lo_i_p``, ``lo_i_n``
     - output
     - I phase, to the gates of a mixer switching quad
   * - ``lo_q_p``, ``lo_q_n``
     - output
     - Q phase, leading I by 90 degrees, to the gates of a mixer switching quad

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Typical
   * - supply (``vcc`` to ``gnd``)
     - 1.43 to 1.58 V
     - 1.5 V
   * - temperature
     - -20 to 85 C
     - 27 C
   * - reference current into ``iref``
     - 100 uA DC from VCC
     - 100 uA
   * - LO level, available
     - -7 to -3 dBm (margins, not rows)
     - -5 dBm (0.503 V peak open-circuit differential)
   * - LO source
     - 2 x 50 ohm, any common mode
     - 0 V common mode, 100 ps raised-cosine start
   * - band
     - 57 to 64 GHz
     - 60.5 GHz
   * - load on each output
     - the gates of a mixer switching quad of sg13_lv NMOS (W = 8 um, L = 0.13 um, with junction areas)
     - as in the range

The mixer quads have their own transconductors and IF loads on a separate supply, so their current is not counted in the power of the IP.

Results
-------

The core has since been redrawn with the inductance of every branch's path (bar, legs and vias) in its inserted netlist, compensated at 85 and 70 GHz, and the benches' steps and windows set by ``make convergence``. The tables and plots of this datasheet come from the runs made before that change, with the bars alone in L, and have not been repeated. The README's table of results holds the present figures from ``signoff run``, and the section Three-stage variant below those of the second variant.


The rows are held at four corners. These are tt (1.5 V, 27 C), slow_cold (ss, HBT wcs, passives bcs, 1.43 V, -20 C), fast_hot (ff, HBT bcs, passives wcs, 1.58 V, 85 C) and the crossing slow_hotpassives (ss, HBT wcs, passives wcs, 1.43 V, 85 C), which the sign-off keeps as a corner of its own because the swing binds there. The rows with 30 fixed mismatch seeds, and power, are judged at tt alone.

Every figure comes from one of two sources. A figure marked "extracted core" is from the whole circuit with the drawn and extracted filter core and its inserted segment inductors, with lo_input, lo_buffer and lo_bias on their schematics with estimated wire loads. A figure marked "model" is from the Python model of the filter between the input stage and the buffers, whose parameters come from block runs of that same circuit at the same corner. No figure in this datasheet comes from a schematic filter core.

The runs are named in the last column. "signoff run" is ``signoff run signoff/cauquad.toml`` as ``make test`` runs it. "model bench" is ``signoff sim signoff/cauquad.toml model --corner tt,slow_cold,fast_hot --samples 0``, the first step of ``make plots``, and the same command with ``--corner slow_hotpassives`` for that corner. "psr bench" is ``signoff sim signoff/cauquad.toml psr --corner slow_cold,fast_hot,slow_hotpassives --samples 0``.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 8 8 10 10 14 10

   * - Row (figure)
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - slow_hotpassives
     - Source
     - Run
     - Status
   * - function_tt (``quad60.irr_db``), IRR at 60.5 GHz
     - >= 30 dB
     - 33.9
     -
     -
     -
     - extracted core
     - signoff run
     - met
   * - function (``quad60.irr_db``), IRR at 60.5 GHz
     - >= 30 dB
     - 33.9
     - 37.1
     - 33.8
     - 34.0
     - extracted core
     - signoff run
     - met
   * - irr (``quad.irr_min_db``), lowest IRR at 57, 60.5 and 64 GHz
     - >= 30 dB
     - 33.9
     - 31.6
     - 30.5
     - 30.2
     - extracted core
     - signoff run
     - met
   * - irr_mismatch (``quad60.irr_extracted_db``), worst of 30 seeds at 60.5 GHz
     - >= 27 dB
     - 27.3
     -
     -
     -
     - extracted core
     - signoff run
     - met
   * - swing (``quad.swing_min_mvpp``), least I and Q swing, 57 to 64 GHz
     - >= 300 mVpp
     - 465.4
     - 351.7
     - 537.6
     - 302.5
     - extracted core
     - signoff run
     - met
   * - breakdown (``quad.vce_peak_v``), buffer peak VCE
     - <= 1.6 V
     - 1.30
     - 1.24
     - 1.37
     - 1.23
     - extracted core
     - signoff run
     - met
   * - supply_rejection (``psr.psr_min_db``), to 200 MHz
     - >= 30 dB
     - 30.9
     - (33.1)
     - (29.8)
     - (31.8)
     - extracted core
     - signoff run at tt, psr bench at the other corners
     - met at tt, 29.8 dB at fast_hot without mismatch
   * - supply_sideband (``psr.psr_lo_db``), sidebands with the LO on
     - >= 30 dB
     - 30.9
     - (33.1)
     - (29.8)
     - (31.8)
     - extracted core
     - signoff run at tt, psr bench at the other corners
     - met at tt, 29.8 dB at fast_hot without mismatch
   * - power (``quad60.power_mw``), LO running
     - <= 40 mW
     - 39.3
     -
     -
     -
     - extracted core
     - signoff run
     - met
   * - stability (``kick.ring_decay_db``), ringing decay after a kick
     - >= 40 dB
     - 162.7
     - 168.9
     - 156.6
     - 166.7
     - extracted core
     - signoff run
     - met
   * - model_agreement (``model.agreement_max``), combined quadrature error at 57, 60.5 and 64 GHz
     - <= 0.01
     - 0.0027
     - 0.0012
     - 0.0072
     - 0.0025
     - model against the extracted core
     - model bench
     - met
   * - model_amplitude_error (``model.amplitude_error_max``), 57 to 64 GHz
     - <= 0.03
     - 0.0062
     - 0.0023
     - 0.0108
     - 0.0112
     - model
     - model bench
     - met
   * - return_loss (stretch, ``s11.s11_max_db``), across the band
     - <= -10 dB
     - -13.8
     - -11.6
     - -13.8
     - -14.1
     - extracted core, no pad model
     - signoff run
     - met
   * - noise_floor (stretch, ``noise.floor_dbc_hz``), far from the carrier
     - <= -150 dBc/Hz
     - -149.6
     - -149.1
     - -149.1
     - -146.7
     - extracted core, an estimate from .noise
     - signoff run
     - missed

A blank cell is a corner at which the row is not judged. The limits are the specification's, except those of supply_sideband and model_amplitude_error, which are the project's own rows. supply_sideband is the LO-on part of supply rejection, and model_amplitude_error is the model's figure that a mismatched buffer pair moves first.

The supply rows judge the worst of 30 seeds at tt, where seed 24 gives 30.9 dB (the note on supply sidebands at the fast corners). A figure in parentheses is from the same bench without mismatch, which the rows do not judge. The ripple tones on VCC set both figures at every corner, so they are equal. At fast_hot the psr bench gives 29.8 dB, under the specification's 30 dB, and three recorded attempts did not lift it past 30 dB (the note on supply sidebands at the fast corners).

The noise floor is an estimate, because ngspice has no periodic noise analysis. The output noise density at 60.5 GHz with the LO off is set against the carrier of a transient run. This stretch row is missed at every corner, by 0.4 dB at tt and by 3.3 dB at slow_hotpassives. The return loss is met, but the testbenches carry no pad capacitance, and with 20 fF of pad it fell to -8.7 to -9.8 dB in the input stage model of the design review (finding 30).

The drawn core alone is judged by ``signoff run signoff/ppf_core.toml``. It has no DRC error and an LVS match, and ``core_irr`` (the extracted core between the transistor input stage and buffers) gives 33.9, 37.1, 33.8 and 34.0 dB at tt, slow_cold, fast_hot and slow_hotpassives. Its crossing segments are 4.34 pH in stage 1 and 9.57 pH in stage 2.

.. figure:: ppf_core_layout.png
   :width: 60%

   The drawn filter core, 63.4 x 41.4 um (``make gds``), with the capacitor row below, the resistor row above and the crossing bars in TopMetal2 (magenta). The picture is made by ``make layout-png``.

IRR and swing over the band
---------------------------

Both plots come from the model bench at tt, slow_cold and fast_hot, which leaves the model's parameters and the waveforms of the whole circuit at 57, 60.5 and 64 GHz in one run folder a corner. The lines are the model over its grid of 15 frequencies, and the points are the transistors with the extracted core. Both are taken at the buffer outputs.

.. figure:: plots/irr_band.png

   IRR against LO frequency, with the specification's 30 dB. The model follows the transistors to within 0.7 dB wherever they give less than 35 dB. Above that the quadrature error is small, so the same agreement in error spans more dB (2.5 dB at fast_hot and 57 GHz). At fast_hot the model falls to 29.8 dB at 64 GHz, where the transistors give 30.5 dB. The model bench at slow_hotpassives gives 29.8 dB there against 30.2 dB. The irr row is judged on the transistors.

.. figure:: plots/swing_band.png

   The lesser of the I and Q differential swings against LO frequency, with the specification's 300 mVpp. Each point is twice the fundamental amplitude of a transistor waveform, which differs from the peak-to-peak of the swing row by a few mVpp. The model's swing stands 3 to 11 % above that of the transistors at the same frequencies, the most at fast_hot and 64 GHz.

Mismatch
--------

Over the 30 fixed seeds at tt and 60.5 GHz (``make mismatch``, extracted core), the IRR spans 27.3 to 44.7 dB, and the worst seed (6) meets the specification's 27 dB by 0.3 dB. The phase error has a sigma of 1.44 degrees about a systematic +2.24 degrees, against the architecture's budget of 1.2 degrees for the sigma, and the Q/I amplitude ratio a sigma of 0.75 %.

.. figure:: plots/irr_mismatch.png

   IRR at 60.5 GHz at tt under mismatch, as densities. The outlined bars are the 30 seeds of ``make mismatch`` on the extracted core, and the filled bars are the model's 10,000 samples from the tt run of ``make yield``. The model's median is 34.1 dB against 34.8 dB for the seeds, and 2.0 % of its samples fall under 27 dB, down to 23.6 dB. The section on the model compares the two spreads.

LO level margins
----------------

``make levels`` runs the quad and quad60 benches at -7 and -3 dBm at the three locked corners, on the extracted core (the note on LO level margins). These are margins, not rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level
     - lowest IRR, 57 to 64 GHz
     - IRR at 60.5 GHz
     - least swing
     - buffer peak VCE
     - least follower current
   * - tt
     - -7 dBm
     - 34.1 dB
     - 34.1 dB
     - 416.1 mVpp
     - 1.29 V
     - 1.25 mA
   * - tt
     - -3 dBm
     - 33.4 dB
     - 33.4 dB
     - 499.6 mVpp
     - 1.31 V
     - 0.25 mA
   * - slow_cold
     - -7 dBm
     - 31.7 dB
     - 37.1 dB
     - 296.3 mVpp
     - 1.22 V
     - 2.26 mA
   * - slow_cold
     - -3 dBm
     - 31.5 dB
     - 37.0 dB
     - 401.2 mVpp
     - 1.25 V
     - 0.87 mA
   * - fast_hot
     - -7 dBm
     - 30.0 dB
     - 33.5 dB
     - 500.8 mVpp
     - 1.36 V
     - 0.72 mA
   * - fast_hot
     - -3 dBm
     - 31.1 dB
     - 34.2 dB
     - 560.8 mVpp
     - 1.37 V
     - -0.01 mA

IRR holds 30 dB at both levels and every corner, with 0.05 dB to spare at fast_hot and 64 GHz at -7 dBm. At -7 dBm the swing at slow_cold is 296.3 mVpp, 3.7 mVpp under the 300 mVpp that the swing row asks at -5 dBm. At -3 dBm the followers cut off for part of the period at fast_hot, where the least current is a leakage of -0.01 mA. IRR and swing still hold there, because the compressed buffers restore the level.

Corner crossings
----------------

``make crossings`` runs the short benches of the whole circuit at the crossings that the locked corners do not cover, without mismatch and on the extracted core (the note on corner crossings). The fifth crossing, slow_hotpassives, is a corner of the results table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - lowest IRR, 57 to 64 GHz
     - least swing
     - buffer peak VCE
     - supply rejection
     - ringing decay
     - return loss
   * - slow_hotpassives_cold (ss, wcs, wcs, 1.43 V, -20 C)
     - 33.54 dB
     - 479.8 mVpp
     - 1.24 V
     - 27.93 dB
     - 167.5 dB
     - -13.6 dB
   * - fast_coldpassives (ff, bcs, bcs, 1.58 V, -20 C)
     - 30.49 dB
     - 659.0 mVpp
     - 1.41 V
     - 28.56 dB
     - 158.6 dB
     - -11.4 dB
   * - fast_hot_low (ff, bcs, wcs, 1.43 V, 85 C)
     - 30.49 dB
     - 529.2 mVpp
     - 1.22 V
     - 29.13 dB
     - 157.3 dB
     - -13.8 dB
   * - slow_cold_high (ss, wcs, bcs, 1.58 V, -20 C)
     - 31.57 dB
     - 357.8 mVpp
     - 1.38 V
     - 35.37 dB
     - 168.9 dB
     - -11.6 dB

IRR, swing, breakdown and stability hold the specification's limits at every crossing. Supply rejection falls under 30 dB at three of them, to 27.9 dB at slow_hotpassives_cold. The power (quad60) runs from 34.2 mW at fast_hot_low to 45.9 mW at slow_cold_high, because the long-channel sinks carry more current where the transistors are slow and cold. The specification states power at tt only.

Headroom and power-up
---------------------

The least drain-source voltage of the sinks and tails with the LO on is tabled in the reference manual (section Bias), from ``make headroom`` at the locked corners and ``make crossings``. It stays under the architecture's 0.25 V in five places, down to 0.146 V for the PMOS feed of lo_bias at slow_hotpassives_cold, and IRR and swing hold at each of those corners.

With the LO off, the bias comes within 1 % of its operating point 10.5 to 15.1 us after a 20 ns supply ramp at tt, slow_cold, fast_hot and slow_hotpassives (``make ramp-bias``), and the supply current at 30 us equals that of the operating point. The IP is therefore ready about 15 us after the supply comes up. With the LO already running during the ramp, the circuit neither latches nor oscillates over the first 1.5 us, and the outputs keep their quadrature (31.7 dB or more) at a few percent of their level (``make ramp`` at the three locked corners).

Checks that do not apply
------------------------

The IP has no logic, so no logic testbench, reset test or OpenROAD flow applies. lo_bias follows ``iref`` with no self-biased loop, so no start-up row applies. The power-up runs above (``make ramp`` and ``make ramp-bias``) are recorded in the note on corner crossings. The buffers are neutralized, which is positive feedback, and the stability row covers them.

Open items
----------

The figures below miss a limit or a budget, and each stands on the sign-off's pending list.

- The noise floor, a stretch row, is missed at every corner (see the results above).
- Supply rejection without mismatch is 29.8 dB at fast_hot (psr bench) and 27.9 to 29.2 dB at three crossings (``make crossings``).
- Five sink, tail and feed voltages stay under 0.25 V (``make headroom`` and ``make crossings``).
- The I/Q phase sigma is 1.44 degrees against the architecture's 1.2 degrees (``make mismatch``).
- The input capacitance sigma of lo_buffer alone is 0.93 fF at ``in_p`` and 1.20 fF at ``in_n``, against the architecture's 1 fF a node (``make buffer-mismatch``).
- The legs between each crossing bar and its plates are not in the inserted L. With 6 and 12 pH added to the stage 1 and stage 2 segments, the lowest IRR stays at 30.25 dB or more at every corner (``make segment-margin``).

Model, yield and filter sweep
-----------------------------

The model (section Model of the reference manual) solves the filter's nodes between the input stage's output impedance and the buffers' input admittances, and takes every parameter from block runs at the same corner. The model bench compares it with the whole circuit at 57, 60.5 and 64 GHz at every corner, and the largest difference in combined quadrature error is 0.0072 (fast_hot) against the specification's 0.01. What the model leaves out is the common mode at twice the LO frequency on the filter outputs, which the buffers turn into an I/Q amplitude difference. ``make harmonic`` drives both buffers with the whole circuit's filter outputs. With their fundamental alone, the buffers' quadrature error at fast_hot is 0.0220, 0.0429 and 0.0661 at 57, 60.5 and 64 GHz, as the filter outputs give it (0.0230, 0.0437 and 0.0667). With the second harmonic added (4.6 mV of common mode on the I inputs and 1.8 mV on the Q inputs at 57 GHz) it is 0.0295, 0.0418 and 0.0606, near the whole circuit's 0.0283, 0.0408 and 0.0600.

Band-wide yield
~~~~~~~~~~~~~~~

.. include:: yield.rst

The model's phase spread is within 0.1 degree of the seeds', and its mean phase error within 0.03 degrees. Its amplitude spread is 1.5 times that of the seeds, and its mean amplitude error 0.4 % lower. The buffers' gain spread in the model comes from both buffers driven by ideal sources at their working inputs, while in the circuit each buffer is fed from the filter's output impedance. A larger buffer device has more gain and more input capacitance, and the model draws the two together, but the seeds show that the circuit cancels more of the gain spread than that. So the model's yield reads low. At 60.5 GHz 2.0 % of its samples fall under 27 dB, which would leave the 30 seeds of irr_mismatch a 55 % chance to pass together, and the project's 30 fixed seeds pass with 0.3 dB to spare.

Filter sweep
~~~~~~~~~~~~

.. include:: sweep.rst

In the model the chosen point ranks well below the best by its worst corner, which is fast_hot or slow_hotpassives at 64 GHz (29.8 dB in the model, 30.5 and 30.2 dB on transistors). A second pole near 87 to 90 GHz raises the band edges at those corners by about 2 dB, but takes 1.4 to 2.6 dB from tt at 60.5 GHz, where the 30 mismatch seeds of irr_mismatch are judged with 0.3 dB to spare. The transistors show the same trade for the second-ranked point (C2 = 19.21 fF, compensation at 75 and 50 GHz), in ``make sweep-filter FILTER_POINTS="45.3,19.9,75,60 45.3,19.21,75,50"`` on the extracted core: the lowest IRR over tt, slow_cold and fast_hot rises from 30.4 to 31.8 dB, and tt at 60.5 GHz falls from 33.9 to 32.6 dB. The chosen point keeps the margin where the mismatch row binds. Compensating each stage at its own pole, the specification's choice, gives up another 0.5 dB at fast_hot.

Three-stage variant
-------------------

``cauquad3`` places the three-stage core ``ppf3_core`` between the same lo_input, lo_buffers and lo_bias. Its configuration, ``runs/cauquad3.toml``, holds it to every row of the specification and to the project's rows ``irr_three_stage`` (lowest IRR at least 40 dB) and ``irr_mismatch_three_stage`` (worst of 30 seeds at least 32 dB), but it stands outside CI while it misses them. The figures below are from ``make variant3`` with the first drawn core, whose outer branches carry 21 to 25 pH, and every other block on its schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_hotpassives
     - Limit
   * - lowest IRR at 57, 60.5 and 64 GHz (dB)
     - 32.9
     - 33.3
     - 31.5
     - 31.5
     - >= 30, and >= 40 for the variant
   * - least swing (mVpp)
     - 285.4
     - 217.2
     - 332.1
     - 182.4
     - >= 300
   * - buffer peak VCE (V)
     - 1.26
     - 1.20
     - 1.32
     - 1.20
     - <= 1.6
   * - Q/I amplitude ratio at 60.5 GHz
     - 1.040
     - 1.042
     - 1.037
     - 1.040
     -

At tt the same run gives 39.3 mW, a kick decay of 150.8 dB, a model agreement of 0.0024 and a model amplitude error of 0.041 against the project's 0.03. The schematic of the same filter, without wire L, gives 260 mVpp at slow_hotpassives and 40.8 dB lowest IRR (``make size3``, the note on three-stage sizing).
