Cauquad datasheet
=================

Cauquad is a 60 GHz quadrature LO generator for the transmitter of a 57 to 64 GHz radio in IHP SG13G2. A differential LO enters a limiting npn13G2 input stage, whose emitter followers drive a two-stage type-a RC polyphase filter in the form-II floorplan, in which the inductance of each drawn crossing segment is compensated at its capacitor. Two tuned npn13G2 buffers, drawn and extracted, restore the level and drive the gates of the I and Q mixer switching quads, with Q leading I by 90 degrees; their tanks stand in the top level. A bias block mirrors a 100 uA reference into every tail and base bias node. The main figure is the image rejection ratio (IRR), which must be at least 30 dB from 57 to 64 GHz at every corner with the filter core drawn and extracted. The circuit and its testbenches are described in the reference manual.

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

The rows are held at six corners. These are tt (1.5 V, 27 C), slow_cold (ss, HBT wcs, passives bcs, 1.43 V, -20 C), fast_hot (ff, HBT bcs, passives wcs, 1.58 V, 85 C) and three crossings that the sign-off keeps as corners of their own: slow_hotpassives (ss, HBT wcs, passives wcs, 1.43 V, 85 C) and slow_hot (ss, HBT wcs, passives bcs, 1.43 V, 85 C), where the swing binds, and fast_cold (ff, HBT bcs, passives wcs, 1.58 V, -20 C), where the peak VCE binds. The rows with 30 fixed mismatch seeds, and power, are judged at tt, and the project's row supply_rejection_fast_hot judges the same seeds at fast_hot.

Every figure comes from one of two sources. A figure marked "extracted" is from the whole circuit with the drawn and extracted filter core and its inserted branch inductors and both drawn and extracted output buffers, with lo_input, lo_bias and the tanks on their schematics, and estimated wire loads on the routes between cells. A figure marked "model" is from the Python model of the filter between the input stage and the buffers, whose parameters come from block runs of that same circuit at the same corner. No figure in this datasheet comes from a schematic filter core or a schematic buffer.

The runs are named in the last column. "signoff run" is ``signoff run signoff/cauquad.toml`` as ``make test`` runs it. "model bench" is the ``model`` bench of the same run.

.. list-table::
   :header-rows: 1
   :widths: 20 9 7 7 7 9 7 7 10 12 9

   * - Row (figure)
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - slow_hotpassives
     - slow_hot
     - fast_cold
     - Source
     - Run
     - Status
   * - function_tt (``quad60.irr_db``), IRR at 60.5 GHz
     - >= 30 dB
     - 33.0
     -
     -
     -
     -
     -
     - extracted
     - signoff run
     - met
   * - function (``quad60.irr_db``), IRR at 60.5 GHz
     - >= 30 dB
     - 33.0
     - 36.7
     - 37.8
     - 37.6
     - 33.8
     - 33.0
     - extracted
     - signoff run
     - met
   * - irr (``quad.irr_min_db``), lowest IRR at 57, 60.5 and 64 GHz
     - >= 30 dB
     - 33.0
     - 31.2
     - 32.9
     - 32.4
     - 33.1
     - 33.0
     - extracted
     - signoff run
     - met
   * - irr_mismatch (``quad60.irr_extracted_db``), worst of 30 seeds at 60.5 GHz
     - >= 27 dB
     - 29.96
     -
     -
     -
     -
     -
     - extracted
     - signoff run
     - met
   * - swing (``quad.swing_min_mvpp``), least I and Q swing, 57 to 64 GHz
     - >= 300 mVpp
     - 573.5
     - 486.7
     - 577.2
     - 339.6
     - 314.2
     - 921.0
     - extracted
     - signoff run
     - met
   * - breakdown (``quad.vce_peak_v``), buffer peak VCE
     - <= 1.6 V
     - 1.38
     - 1.30
     - 1.44
     - 1.26
     - 1.28
     - 1.55
     - extracted
     - signoff run
     - met
   * - supply_rejection (``psr.psr_min_db``), to 200 MHz
     - >= 30 dB
     - 33.01
     - (32.14)
     - (34.41)
     - (33.46)
     - (35.75)
     - (28.09)
     - extracted
     - signoff run at tt, psr bench at the other corners
     - met at tt; missed at fast_cold without mismatch, listed
   * - supply_sideband (``psr.psr_lo_db``), sidebands with the LO on
     - >= 30 dB
     - 33.01
     - (32.14)
     - (34.41)
     - (33.46)
     - (35.75)
     - (28.09)
     - extracted
     - signoff run at tt, psr bench at the other corners
     - met at tt; missed at fast_cold without mismatch, listed
   * - supply_rejection_fast_hot (``psr.psr_min_db``), worst of 30 seeds at fast_hot
     - >= 30 dB
     -
     -
     - 32.61
     -
     -
     -
     - extracted
     - signoff run
     - met
   * - power (``quad60.power_mw``), LO running
     - <= 40 mW
     - 39.4
     -
     -
     -
     -
     -
     - extracted
     - signoff run
     - met
   * - stability (``kick.ring_decay_db``), ringing decay after a kick
     - >= 40 dB
     - 153.5
     - 152.1
     - 152.1
     - 152.0
     - 151.5
     - 151.4
     - extracted
     - signoff run
     - met
   * - model_agreement (``model.agreement_max``), combined quadrature error at 57, 60.5 and 64 GHz
     - <= 0.01
     - 0.0026
     - 0.0011
     - 0.0085
     - 0.0036
     - 0.0018
     - 0.0036
     - model against the extracted circuit
     - model bench
     - met
   * - model_amplitude_error (``model.amplitude_error_max``), 57 to 64 GHz
     - <= 0.03
     - 0.0042
     - 0.0019
     - 0.0049
     - 0.0059
     - 0.0055
     - 0.0023
     - model
     - model bench
     - met
   * - return_loss (stretch, ``s11.s11_max_db``), across the band
     - <= -10 dB
     - -13.6
     - -11.4
     - -13.7
     - -14.0
     - -14.0
     - -13.0
     - extracted, no pad model
     - signoff run
     - met
   * - noise_floor (stretch, ``noise.floor_dbc_hz``), far from the carrier
     - <= -150 dBc/Hz
     - -149.7
     - -149.2
     - -149.2
     - -146.6
     - -145.7
     - -152.2
     - extracted, an estimate from .noise
     - signoff run
     - missed

A blank cell is a corner at which the row is not judged. The limits are the specification's, except those of supply_sideband, supply_rejection_fast_hot and model_amplitude_error, which are the project's own rows. A figure in parentheses is from the same bench without mismatch (``signoff sim signoff/cauquad.toml psr --samples 0``), which the rows do not judge. Without mismatch, supply rejection misses 30 dB at fast_cold (28.09 dB), where the buffers' gain is highest; the 30 seeds have not been run there, and the miss is listed.

The noise floor is an estimate, because ngspice has no periodic noise analysis. The output noise density at 60.5 GHz with the LO off is set against the carrier of a transient run. This stretch row is missed at every corner but fast_cold, by 0.3 dB at tt and by 4.3 dB at slow_hot.

The drawn cells alone are judged by their own configurations. ``signoff run signoff/ppf_core.toml`` finds no DRC error and an LVS match, and ``core_irr`` (the extracted core between the transistor input stage and the drawn buffers) gives 33.0, 36.7, 37.8 and 37.6 dB at tt, slow_cold, fast_hot and slow_hotpassives. ``signoff run signoff/lo_buffer.toml`` finds no DRC error and an LVS match, and ``buffer_swing`` (the extracted buffer as both buffers, between the transistor input stage with the extracted core and the mixer quads) gives 573.5, 486.7, 577.2, 339.6 and 314.2 mVpp at those corners and slow_hot.

.. figure:: ppf_core_layout.png
   :width: 50%

   The drawn filter core, 45.1 x 37.0 um, with the capacitor row below, the resistor row above and the crossing bars in TopMetal2 (magenta). The picture is made by ``make layout-png``.

.. figure:: lo_buffer_layout.png
   :width: 50%

   The drawn output buffer, 43.1 x 50.5 um, without its tanks: the pair's common-centroid row down the axis, coupling capacitors below, output pads and the vcc strip above, the tail's halves at the sides (``make layout-png``).

IRR and swing over the band
---------------------------

Both plots come from the model bench at tt, slow_cold and fast_hot (``make plots``), which leaves the model's parameters and the waveforms of the whole circuit at 57, 60.5 and 64 GHz in one run folder a corner. The lines are the model over its grid of 15 frequencies, and the points are the transistors with the extracted core and both buffers drawn. Both are taken at the buffer outputs.

.. figure:: plots/irr_band.png

   IRR against LO frequency, with the specification's 30 dB. The irr row is judged on the transistors; the model's agreement in combined quadrature error is 0.009 or better at every corner (results table).

.. figure:: plots/swing_band.png

   The lesser of the I and Q differential swings against LO frequency, with the specification's 300 mVpp. Each point is twice the fundamental amplitude of a transistor waveform, which differs from the peak-to-peak of the swing row by a few mVpp. The model's swing stands above that of the transistors at the same frequencies, the most at fast_hot.

Mismatch
--------

Over the 30 fixed seeds at tt and 60.5 GHz (``make mismatch``, extracted), the IRR spans 29.96 to 35.11 dB, over the specification's 27 dB; the worst seed is 12 and the next worst (24) gives 30.35 dB. The phase error has a sigma of 0.40 degrees about a systematic +2.53 degrees (the seeds' mean is +2.60), against the architecture's budgets of 1.2 and 2.5 degrees, and the Q/I amplitude a sigma of 1.26 %, against its 1.5 %. The tanks tuned below the band hold the phase against a mismatch of the loads' capacitance and leave the amplitude to follow it. The split by device family (``make split``) was last run with the tank's shunt alone, before its series resistor, and has not been repeated: it put 1.11 % of amplitude and 0.32 degrees of phase sigma on the mixer quads' MOS and 0.77 % and 0.12 degrees on the buffers' npn13G2; the cap_cmim capacitors added 0.18 degrees, and the input stage, the bias and the resistors 0.12 % and 0.11 degrees or less each. lo_buffer alone over the same seeds (``make buffer-mismatch``, extracted) gives an input capacitance sigma of 0.42 fF at ``in_p`` and 0.69 fF at ``in_n``, within the architecture's 1 fF a node, a gain sigma of 2.48 % and a phase sigma of 0.70 degrees.

.. figure:: plots/irr_mismatch.png

   IRR at 60.5 GHz at tt under mismatch, as densities. The outlined bars are the 30 seeds of ``make mismatch``, and the filled bars are the model's 10,000 samples from the tt run of ``make yield``. The model's spreads are narrower than the seeds' (0.34 against 0.40 degrees in phase, 1.17 against 1.26 % in amplitude), yet its 10,000 samples reach further down than the 30 seeds.

LO level margins
----------------

``make levels`` runs the quad and quad60 benches at -7 and -3 dBm at the three locked corners (the note on LO level margins). These are margins, not rows.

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
     - 33.3 dB
     - 33.3 dB
     - 512.6 mVpp
     - 1.36 V
     - 0.97 mA
   * - tt
     - -3 dBm
     - 32.5 dB
     - 32.5 dB
     - 614.8 mVpp
     - 1.40 V
     - 0.01 mA
   * - slow_cold
     - -7 dBm
     - 31.2 dB
     - 36.7 dB
     - 410.0 mVpp
     - 1.27 V
     - 1.95 mA
   * - slow_cold
     - -3 dBm
     - 31.1 dB
     - 36.7 dB
     - 554.3 mVpp
     - 1.33 V
     - 0.54 mA
   * - fast_hot
     - -7 dBm
     - 32.3 dB
     - 37.0 dB
     - 537.3 mVpp
     - 1.42 V
     - 0.51 mA
   * - fast_hot
     - -3 dBm
     - 34.0 dB
     - 39.0 dB
     - 601.7 mVpp
     - 1.45 V
     - -0.19 mA

IRR and the swing hold their limits at both levels at the three locked corners. At -7 dBm the swing falls under 300 mVpp at slow_hot (269.1 mVpp, least of I and Q from 57 to 64 GHz) and at slow_hotpassives (296.2 mVpp), and at -3 dBm the peak VCE at fast_cold is 1.56 V (``signoff sim signoff/cauquad.toml quad --corner slow_hotpassives,slow_hot,fast_cold --samples 0 --at lo_amp=0.1998,0.3166``). At -3 dBm the followers cut off for part of the period at fast_hot (least follower current -0.19 mA) and come within 0.01 mA of it at tt, without harm to IRR or swing. At -3 dBm and slow_cold the power is 40.6 mW; the power row is stated at tt and -5 dBm.

Corner crossings
----------------

``make crossings`` runs the short benches of the whole circuit at the crossings that the locked corners do not cover, without mismatch (the note on corner crossings). slow_hot and fast_cold are also corners of the results table, from ``signoff run`` and its psr bench without mismatch; slow_hot_high is slow_hot at the high supply.

.. list-table::
   :header-rows: 1

   * - Crossing
     - lowest IRR, 57 to 64 GHz
     - least swing
     - buffer peak VCE
     - supply rejection
     - ringing decay
     - return loss
   * - slow_hot (ss, wcs, bcs, 1.43 V, 85 C), a corner of the results table
     - 33.10 dB
     - 314.2 mVpp
     - 1.28 V
     - 35.75 dB
     - 151.5 dB
     - -14.0 dB
   * - fast_cold (ff, bcs, wcs, 1.58 V, -20 C), a corner of the results table
     - 32.95 dB
     - 921.0 mVpp
     - 1.55 V
     - 28.09 dB
     - 151.4 dB
     - -13.0 dB
   * - slow_hot_high (ss, wcs, bcs, 1.58 V, 85 C)
     - 33.11 dB
     - 316.6 mVpp
     - 1.43 V
     - 38.76 dB
     - 151.5 dB
     - -14.1 dB
   * - slow_hotpassives_cold (ss, wcs, wcs, 1.43 V, -20 C)
     - 32.96 dB
     - 533.7 mVpp
     - 1.29 V
     - 27.56 dB
     - 152.8 dB
     - -13.5 dB
   * - fast_coldpassives (ff, bcs, bcs, 1.58 V, -20 C)
     - 29.64 dB
     - 882.6 mVpp
     - 1.56 V
     - 31.10 dB
     - 154.8 dB
     - -11.2 dB
   * - fast_hot_low (ff, bcs, wcs, 1.43 V, 85 C)
     - 32.90 dB
     - 574.4 mVpp
     - 1.29 V
     - 32.44 dB
     - 152.8 dB
     - -13.7 dB
   * - slow_cold_high (ss, wcs, bcs, 1.58 V, -20 C)
     - 31.06 dB
     - 490.7 mVpp
     - 1.45 V
     - 36.58 dB
     - 152.1 dB
     - -11.4 dB

Swing, breakdown and stability hold the specification's limits at every crossing, and the peak VCE is 1.56 V at most, at fast_coldpassives. The lowest IRR misses 30 dB by 0.36 dB at fast_coldpassives, and supply rejection without mismatch falls under 30 dB at slow_hotpassives_cold (27.56 dB) and at fast_cold (28.09 dB); these stand on the pending list. The followers cut off for part of the period at fast_coldpassives (least follower current -0.07 mA). The power (quad60) runs from 34.2 mW at fast_hot_low to 45.9 mW at slow_cold_high, because the long-channel sinks carry more current where the transistors are slow and cold.

Headroom and power-up
---------------------

The least drain-source voltage of the sinks and tails with the LO on is tabled in the reference manual (section Bias), from ``make headroom`` at the locked corners and ``make crossings``. With the drawn buffers it stays under the architecture's 0.25 V for the PMOS feed of lo_bias (0.187 V at slow_cold, 0.146 V at slow_hotpassives_cold), the buffer tails at slow_hotpassives (0.240 V) and slow_hot (0.214 V), the input tail at slow_hot (0.246 V) and the follower sinks at slow_hotpassives_cold (0.234 V).

With the LO off, the bias comes within 1 % of its operating point 10.4 to 15.1 us after a 20 ns supply ramp at tt, slow_cold, fast_hot, slow_hotpassives and slow_hot (``make ramp-bias``), and the supply current at 30 us equals that of the operating point to 0.03 %. The IP is therefore ready about 15 us after the supply comes up. With the LO already running during the ramp, the circuit neither latches nor oscillates over the first 1.5 us, and the outputs keep their quadrature (30.9 dB or more) at 11.0 to 19.1 mV of amplitude, a few percent of their level, while the bias is still coming up (``make ramp`` at the three locked corners, with both buffers drawn). ``make ramp`` was run with the tanks' shunt alone, before their series resistor, and has not been repeated since.

Checks that do not apply
------------------------

The IP has no logic, so no logic testbench, reset test or OpenROAD flow applies. lo_bias follows ``iref`` with no self-biased loop, so no start-up row applies. The buffers are neutralized, which is positive feedback, and the stability row covers them.

Open items
----------

The figures below miss a limit or a budget, and each stands on the sign-off's pending list.

- The noise floor, a stretch row, is missed at every corner but fast_cold (see the results above).
- Supply rejection without mismatch is 28.09 dB at fast_cold (``signoff sim signoff/cauquad.toml psr --corner fast_cold --samples 0``) and 27.56 dB at the crossing slow_hotpassives_cold (``make crossings``).
- The lowest IRR is 29.64 dB at the crossing fast_coldpassives (``make crossings``).
- Sink, tail and feed voltages stay under 0.25 V at slow_cold, slow_hotpassives, slow_hot and two crossings (``make headroom`` and ``make crossings``).
- The systematic phase error is +2.53 degrees against the architecture's 2.5 degrees (``make mismatch``).
- The planted fault ``fault_cn_sign_mismatch`` is no longer caught by ``irr_mismatch`` (27.21 dB worst of 30 seeds under the fault); the same patch is caught by ``function``.

Model, yield and filter sweep
-----------------------------

The model (section Model of the reference manual) solves the filter's nodes between the input stage's output impedance and the buffers' input admittances, and takes every parameter from block runs at the same corner, with both buffers drawn and extracted and their tanks as the top level places them. The model bench compares it with the whole circuit at 57, 60.5 and 64 GHz at every corner; the results table gives its agreement.

Band-wide yield
~~~~~~~~~~~~~~~

.. include:: yield.rst

``make yield`` ran on the product as it now stands, with both buffers drawn, at the five corners other than fast_cold. At tt the model's spreads are narrower than those of the 30 seeds, by a sixth in phase (0.34 against 0.40 degrees) and by 7 % in amplitude (1.17 against 1.26 %), and its mean phase error is 0.14 degrees under the seeds'; the cause has not been traced, so the model's yield reads high. No sample falls under 27 dB over the band at any of the five corners; the least yield at 30 dB is 84.9 % at slow_cold, whose nominal lowest IRR is 31.2 dB. The model's worst sample at tt (27.9 dB of 10,000) stands under the worst of the 30 seeds (29.96 dB at 60.5 GHz), as the tail of a far larger draw.

Filter sweep
~~~~~~~~~~~~

.. include:: sweep.rst

The filter sweep was run in the model on the core as drawn before the redraw, with the bars alone in L and compensation at 75 and 60 GHz, and with the schematic buffer; it has not been repeated on the redrawn core or the drawn buffer.

Three-stage variant
-------------------

``cauquad3`` places the three-stage core ``ppf3_core`` between the same lo_input, drawn lo_buffers, tanks and lo_bias. Its configuration, ``runs/cauquad3.toml``, holds it to every row of the specification and to the project's rows ``irr_three_stage`` (lowest IRR at least 40 dB) and ``irr_mismatch_three_stage`` (worst of 30 seeds at least 32 dB). It stays outside CI, because its first drawn core carries 21 to 25 pH a branch and leaves I and Q 4 % apart. ``make variant3`` with both buffers drawn and the product's tank and input stage gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_hotpassives
     - slow_hot
     - fast_cold
     - Limit
   * - lowest IRR at 57, 60.5 and 64 GHz (dB)
     - 32.7
     - 33.4
     - 31.8
     - 31.8
     - 32.1
     - 32.9
     - >= 30, and >= 40 for the variant
   * - least swing (mVpp)
     - 344.4
     - 296.0
     - 344.8
     - 200.6
     - 185.4
     - 574.2
     - >= 300
   * - buffer peak VCE (V)
     - 1.30
     - 1.23
     - 1.35
     - 1.21
     - 1.23
     - 1.42
     - <= 1.6
   * - Q/I amplitude ratio at 60.5 GHz
     - 1.041
     - 1.042
     - 1.039
     - 1.040
     - 1.046
     - 1.040
     -

At tt the same run gives 39.3 mW and a kick decay of 154.0 dB, with a model agreement of 0.0025 or less at every corner and a model amplitude error of 0.041 to 0.046 against the project's 0.03. Its 30-seed rows have not been run. The variant shares the two-stage product's tank (225 pH with 10 ohm rppd in series, 1300 ohm rsil) and input stage; its own tank comes with its redrawn core.
