Cauquad reference manual
========================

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

Signal path
-----------

**Input stage** (``ip/lo_input.spice``). The LO enters through a 2 x 50 ohm rsil termination whose centre tap goes to a 1 pF cap_cmim only, so a source at any common mode is accepted. Cap_cmim DC blocks of 0.6 pF lead to the bases of a limiting npn13G2 pair (two Nx = 1 instances a side), which are biased from ``vb_in`` through 3 kohm rppd. The pair has 86 ohm rppd collector loads, whose spread does not follow the rsil corner, each with a 30 pH coil in series (shunt peaking against the pole of the collector node, which sets most of the drive's fall from 57 to 64 GHz), and a 4.3 mA sg13_lv_nmos tail (L = 2 um) behind 7.4 ohm. Two emitter followers (six Nx = 1 instances a side, 5.8 mA each) drive the filter. Each follower sink (L = 1.5 um) hangs behind a tank of a 182 pH coil (``ip/coil.spice``) and a 37.5 fF shunt, which resonates at 61 GHz, so the 250 fF or more of the sink's drain does not load the filter drive, and the coil takes no dc headroom from the sink. The sink gates are fed from ``vtail`` through 20 kohm and held by 40 pF, so the supply ripple that their drains carry through their gate-drain capacitance reaches neither their gates in full nor ``vtail``.

The tail and the follower sinks have longer channels than the L = 0.5 um reference of ``lo_bias``. Against it they carry 13 to 16 % more current at slow transistors and cold, and 10 to 13 % less at fast transistors and hot, which narrows the spread of the drive over the corners (see the note on drive corner tracking).

**Filter core** (``ip/ppf_core.spice``, drawn by ``layout/ppf_core.py``). A two-stage type-a polyphase filter. ``in_p`` feeds phases 0 and 90 and ``in_n`` phases 180 and 270, and each output k takes its resistor from input k and its capacitor from input k-1, so Q leads I by 90 degrees. Stage 1 has R1 = 86.8 ohm and C1 = 45.3 fF (pole 40.5 GHz at nominal RC), stage 2 R2 = 94.7 ohm and C2 = 19.9 fF (84 GHz); the resistors are rsil, w = 1 um. In the form-II floorplan only the two outer branches of each stage carry the long crossing segment, and their capacitors are shrunk to

.. math::

   C_n = \frac{C}{1 + \omega_k^2 L C}

so that the branch reactance equals that of C at the compensation frequency of the stage, 85 GHz for stage 1 and 70 GHz for stage 2. L is the excess of the outer branch's drawn path, bar, legs and vias, over the inner branch's, 9.65 pH in stage 1 and 5.85 pH in stage 2, so Cn1 = 40.3 fF and Cn2 = 19.5 fF. The compensation frequencies and the stage values were chosen by sweeps of the whole circuit over band and corners on the extracted core (``make sweep-filter``).

**Three-stage filter core** (``ip/ppf3_core.spice``, drawn by the same script). The variant ``cauquad3`` (``ip/cauquad3.spice``) places it between the same lo_input and lo_buffers. It has three type-a stages of about 100 ohm with poles near 41, 59.5 and 88 GHz at nominal RC, in the same conventions, its stage-1 outputs named m0 to m3 and its stage-2 outputs n0 to n3. This first drawing carries 21 to 25 pH in its outer branches and misses the variant's swing and IRR rows (the note on three-stage sizing), so its configuration, ``runs/cauquad3.toml``, stands outside CI.

**Output buffers** (``ip/lo_buffer.spice``, drawn by ``layout/lo_buffer.py``, one for I and one for Q). Each couples the filter output through 52 fF of cap_cmim, which in series with about 25 fF of base passes about 0.45 of the base capacitance spread to the filter. The bases are re-biased from ``vb_buf`` through 1 kohm rppd, low so that little of the filter's common-mode supply ripple reaches the bases. The pair is two Nx = 1 instances a side with a 4.7 mA sg13_lv_nmos tail (L = 1 um, W x L = 564 um2) behind 6 ohm, over-neutralized with 4.5 fF cross-coupled capacitors. The cell holds no load: its collectors end on TopMetal2 pads, and ``vcc`` only runs past them as a TopMetal2 strip.

**Tanks** (``ip/lo_tank.spice``, ports ``vcc gnd out``). Each top level places one tank from ``vcc`` to each buffer output, four in all, so that the one drawn buffer serves both variants and each variant can set its own loaded Q. A tank is a 225 pH coil (``ip/coil.spice``, Q = 10 at 60.5 GHz, lumped, its L covering its leads from the buffer's pads) fed from ``vcc`` through 10 ohm of rppd and shunted from ``vcc`` to the output by 1300 ohm of rsil at w = 0.5 um. The coil tunes the output node, with the mixer gates and the route to them, below the band, near 53 GHz, where the I/Q phase follows a mismatch of the collector and mixer gate capacitance far less than at resonance (``make load-sweep``, the note on swing with slow transistors hot). The series resistor carries about 40 % of the tank's loss at 60.5 GHz. Its parallel equivalent, (wL)^2/r, rises with frequency, so it lifts the 64 GHz end, where the swing binds with slow transistors hot, against the 57 GHz end, where the peak VCE binds with fast transistors cold, and the collector current drops about 23 mV across it at tt, which lowers the collectors. The shunt's +3100 ppm/K follows the 1/T of the pair's transconductance, so the gain holds with slow transistors at 85 C. The shunt is drawn narrow because the strip's capacitance to the substrate tunes the tank further down (``make series-sweep``, the note on breakdown with fast transistors cold). The tank bounds the collector swing below breakdown and, with the input stage's peaking, flattens the gain over the band.

**Routes between cells.** Until the top level is drawn, each route between cells carries an estimated wire load of 1 fF in the top level, about 12 um of 2 um TopMetal1 at 0.086 fF/um by the kit's extraction rules: the input stage's outputs to the core, the core's outputs to the buffers, and the buffers' outputs to the mixer quads. The I and Q routes are mirror images and carry equal loads.

Layout of the filter cores
--------------------------

Both cores are drawn by ``layout/ppf_core.py``, which reads the stage count, every device size and the net of every plate from the schematic named on its command line (``ip/ppf_core.spice`` or ``ip/ppf3_core.spice``) and writes ``build/gds/CORE.gds``. The capacitors stand in one row and the resistors in one row above it, with a channel of Metal3 tracks between them and a dummy at each end of both rows. Each n-side device is the mirror image of its p-side twin about the I/Q axis, and every port is labelled on Metal3 in the top cell. The column order of each stage count is a table in the script. The two-stage core is 45.1 x 37.0 um and the three-stage core 79.9 x 47.2 um.

Each net meets its capacitors at one plate, its hub, where its strap to the channel lands: the inputs at the input plates of the stage-1 inner capacitors, each inner capacitor's output at its own output plate, and an outer capacitor's output at the input plate of the next stage's inner capacitor, which stands in the neighbouring column. Every inner branch therefore has an empty path. An outer branch's path runs from the hub on the far side of the axis to its own plate along a straight TopMetal2 bar, and, where its output joins the next stage, on through the joint between the two plates. A crossing between two top plates runs over the row and drops onto each plate's TopMetal1 through TopVia2 alone. Any other crossing runs beside the row, above it for a p-side receiver and below it for an n-side one, and reaches a bottom plate through a Metal5 tab, TopVia1, a TopMetal1 pad and TopVia2.

``cauquad/interconnect.py`` reads every branch's path from the GDS. The layout marks each straight piece on the exchange layer 190/0, which neither Magic nor the DRC deck reads: a metal piece by a path along its centre line from end to end, via centre to via centre, at its drawn width, and a via by a box over its cuts. A text ``branch CAPACITOR NET LAYER`` on 190/25 sits at the centre of each marker, and ``hub CAPACITOR NET`` names each capacitor whose plates are hubs. The reader refuses a layer that the kit's layer stack lacks, a metal piece that is not straight or not covered by its metal, a via box that its cuts do not fill, and pieces of one net that do not join.

Each piece is a straight bar, and its L is Grover's formula for a bar far from its return path (F. W. Grover, "Inductance Calculations", the chapter on straight conductors), with l, w and t in metres:

.. math::

   L = \frac{\mu_0}{2\pi} \, l \left[ \ln \frac{2 l}{w + t} + 0.50049 + \frac{w + t}{3 l} \right]

A branch's L is the sum over its pieces. Mutual inductance between pieces, the TopMetal1 and Vmim cuts that spread the current over a top plate, and the plates themselves are not counted. The dimensions come from the kit's typical layer stack (``sg13g2_typ.itf``):

.. list-table::
   :header-rows: 1

   * - Piece
     - l
     - w
     - t
   * - TopMetal2, TopMetal1 or Metal5
     - length of its centre line
     - drawn width
     - 3.0, 2.0 or 0.49 um
   * - TopVia2
     - 2.80 um, the oxide between TopMetal1 and TopMetal2
     - the outline of its cuts
     - the outline of its cuts
   * - TopVia1
     - 0.85 um, the oxide between Metal5 and TopMetal1
     - the outline of its cuts
     - the outline of its cuts

The pieces on both sides of a capacitor are in series with it, so ``make netlists`` inserts their sum in series at the capacitor's input plate of the extracted netlist, as ``lsegment_NAME`` for an outer branch and ``lbranch_NAME`` for an inner branch with a path. Each outer capacitor is shrunk for its excess over the inner branch of its stage:

.. math::

   C_n = \frac{C}{1 + \omega_k^2 (L_{outer} - L_{inner}) C}

``make check-segments`` holds every branch to 10 pH and every Cn to its excess within 1 pH, which is about two 5 nm steps of a plate side.

.. list-table:: Drawn branch inductance (``make check-segments``)
   :header-rows: 1

   * - Core
     - Stage
     - Outer branch (crossing)
     - Inner branch
     - Cn
   * - ppf_core
     - 1
     - 9.65 pH: 11.2 um bar beside the row, Metal5 tabs, TopVia1 and TopVia2 at each end, joint to xc2b
     - hub
     - 40.3 fF for C1 = 45.3 fF at 85 GHz
   * - ppf_core
     - 2
     - 5.85 pH: 9.4 um bar over the row, TopVia2 at each end
     - hub
     - 19.5 fF for C2 = 19.9 fF at 70 GHz
   * - ppf3_core
     - 1, 2, 3
     - 21.3, 24.9 and 20.7 pH
     - hub
     - sized at 60.5 GHz

The three-stage core misses the 10 pH bound: with three crossings whose ends all want the columns beside the axis, one row puts at least three columns under some bar (see the note on the three-stage branch inductance). ``signoff/ppf_core.toml`` and ``signoff/ppf3_core.toml`` check DRC, LVS and the extraction, and run ``core_irr`` on each core in its own top level. The note on the filter core layout gives the floorplan and the extracted wiring.

.. figure:: ppf_core_layout.png
   :width: 60%

   The two-stage core: capacitor row below, resistor row above, the crossing bars in TopMetal2 (magenta). Generated by ``make layout-png`` from the built GDS.

.. figure:: ppf3_core_layout.png
   :width: 80%

   The three-stage core, from the same script.


Layout of the output buffer
---------------------------

``layout/lo_buffer.py`` reads every device size from ``ip/lo_buffer.spice`` and writes ``build/gds/lo_buffer.gds``, 43.1 x 50.5 um. The four npn13G2 are the kit's cell from ``sg13g2_pr.gds``, each with its substrate-tie ring contacted and tied to ``gnd``. They stand in one common-centroid row down the cell's vertical axis, qpa, qna, qnb and qpb from the top, turned so that every p-side net (``in_p``, ``base_p``, the collector ``out_n`` of the p devices and its neutralization capacitor) stays left of the axis and every n-side net right of it. In an ABBA row the two p devices are three pitches apart and the two n devices one, so the halves are not exact mirror images; each net runs the height of the row once instead, so that both sides carry nearly equal wiring. A Metal4 strip of the tail runs up the axis between the trunks and screens each base from the opposite collector. The neutralization capacitors stand beside the row, the coupling capacitors and base bias resistors below it with the inputs on TopMetal1 stubs at the edge that faces the filter, and the output pads (2.5 um TopMetal2) above it, with the ``vcc`` strip 3.25 um above them for the coils' other ends. The tail isolation rsil sits centred above the pads, and the tail NMOS is two PCell instances of 28 fingers, one on each side. Every port is labelled in the top cell; the extraction keeps the schematic's names of the inner nets, such as ``tail`` and ``sink``, which the benches probe.

``signoff/lo_buffer.toml`` checks DRC, LVS and the extraction of the cell, and runs the command bench ``buffer`` (``benches/buffer.py``), which places the extracted buffer as both of the top level's buffers between the transistor input stage with the extracted, inductor-inserted two-stage core and the mixer quads, the tanks at the level above, and prints the least swing at 57 and 64 GHz. Magic gives each gate finger of the tail as a device of its own. ``make netlists`` merges them into one device of 56 fingers (``cauquad/extraction.py``, each finger's junction area and perimeter kept on its own net) and keeps every npn13G2 instance, and every configuration simulates that netlist as the cell's extraction (``extracted``), which sign-off holds to the schematic. The merged tail gives the same swing to 0.02 mVpp at tt, at 28 s of CPU for quad against 63 s with every finger a device (``make fingers``). The extraction's only nets without a port are the bodies of the rsil and the two rppd.

Extracted capacitance of each net (``make buffer-capacitance``) against the estimated wire loads that the schematic carried before the cell was drawn:

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate in the schematic (fF)
     - Extracted to ground (fF)
     - Extracted total (fF)
     - Largest couplings (fF)
   * - ``in_p``, ``in_n``
     - none (1 fF of route now in the top level)
     - 0.68, 0.68
     - 1.32, 1.32
     - own base 0.43, each other 0.13
   * - ``base_p``, ``base_n``
     - 1
     - 3.37, 3.32
     - 6.25, 5.92
     - tail 1.25 and 0.97, own collector 0.72 and 0.70, each other 0.16
   * - ``out_p``, ``out_n``
     - 2
     - 2.54, 2.62
     - 4.75, 5.05
     - tail 1.05 and 1.32, own base 0.72 and 0.70, each other 0.15
   * - ``tail``
     - 1
     - 5.17
     - 11.39
     - the four above, 1.0 to 1.3 each
   * - ``sink``
     - none
     - 27.45
     - 51.24
     - ``vtail`` 21.3

The figures of the product with the schematic buffer (the landing before the buffer was drawn, ``signoff run signoff/cauquad.toml``) and as it stands, with both buffers drawn, the tank of 225 pH with 10 ohm of rppd in series and 1300 ohm of rsil below the band, and the input stage's 30 pH peaking (``signoff run``, ``make mismatch``, ``make buffer-mismatch``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic buffer, 182 pH and 113 ohm
     - Drawn buffer, 225 pH with 10 ohm rppd and 1300 ohm rsil, 30 pH peaking
   * - least swing, tt / slow_cold / fast_hot / slow_hotpassives (mVpp)
     - 470.4 / 355.8 / 543.1 / 306.4
     - 573.5 / 486.7 / 577.2 / 339.6
   * - least swing at slow_hot (mVpp)
     -
     - 314.2
   * - lowest IRR, tt / slow_cold / fast_hot / slow_hotpassives (dB)
     - 33.4 / 30.9 / 32.6 / 32.1
     - 33.0 / 31.2 / 32.9 / 32.4
   * - worst of 30 seeds at tt (dB)
     - 28.1
     - 29.96
   * - phase sigma, amplitude sigma, systematic phase at tt
     - 1.32 deg, 0.81 %, +2.40 deg
     - 0.40 deg, 1.26 %, +2.53 deg
   * - power at tt (mW)
     - 39.4
     - 39.4
   * - ringing decay, tt / slow_cold / fast_hot / slow_hotpassives (dB)
     - 150.4 / 148.8 / 151.2 / 149.0
     - 153.5 / 152.1 / 152.1 / 152.0
   * - peak VCE, same corners (V)
     - 1.30 / 1.24 / 1.37 / 1.23
     - 1.38 / 1.30 / 1.44 / 1.26
   * - supply rejection, worst of 30 seeds at tt (dB)
     - 31.1
     - 33.01
   * - buffer input capacitance sigma, in_p / in_n (``make buffer-mismatch``, fF)
     - 0.93 / 1.20
     - 0.42 / 0.69

The split by device family (``make split``, the note on the mismatch split), last run with the tanks' shunt alone, gave the mixer quads' MOS 0.32 degrees of phase and 1.11 % of amplitude sigma, and the drawn buffers' npn13G2 0.12 degrees and 0.77 %; with the schematic buffer and its tank at resonance the buffers' npn13G2 gave 1.11 degrees and the mixer quads' MOS 0.43.

.. figure:: lo_buffer_layout.png
   :width: 50%

   The output buffer: the pair's row down the axis, coupling capacitors below, output pads and the vcc strip above, the tail's two halves at the sides. Generated by ``make layout-png`` from the built GDS.

Bias
----

``lo_bias`` takes the 100 uA reference into a single-finger sg13_lv_nmos diode (w = 8.2 um, L = 0.5 um), which reaches ``vtail`` through a 20 kohm and 10 pF filter. A cascoded NMOS copy feeds a PMOS mirror (W = 960 um, L = 1 um sources, in weak inversion), which sources about 280 uA into each of two VBE-multiplier shunts (an npn13G2 with an rppd offset resistor from collector to base and a partly fixed, partly VBE-derived offset current). Each sets its base bias output about 0.41 V above a VBE, and each output has its own 1 kohm and 10 pF filter. The shunt is a single-transistor local loop with no amplifier, and the whole block follows ``iref`` with no self-biased loop, so no start-up row applies. It is slow to settle: the reference charges vtail and the follower sinks' gates through their 20 kohm filters, and the bias comes within 1 % of its operating point 10.4 to 15.1 us after the supply (``make ramp-bias``, the later of vtail and the sink gates).

The least drain-source voltage of every sink and tail, and the least source-drain voltage of the PMOS feed, over the last 0.8 ns of a run with the LO on, with both buffers drawn (``make headroom`` for the corners, ``make crossings`` for the crossings):

.. list-table::
   :header-rows: 1

   * - Corner
     - input tail
     - follower sinks
     - buffer tails
     - PMOS feed
   * - tt
     - 0.306 V
     - 0.409 V
     - 0.282 V
     - 0.285 V
   * - slow_cold
     - 0.255 V
     - 0.269 V
     - 0.254 V
     - 0.187 V
   * - fast_hot
     - 0.355 V
     - 0.567 V
     - 0.307 V
     - 0.405 V
   * - slow_hotpassives
     - 0.281 V
     - 0.369 V
     - 0.240 V
     - 0.247 V
   * - slow_hot
     - 0.246 V
     - 0.398 V
     - 0.214 V
     - 0.293 V
   * - slow_hot_high
     - 0.248 V
     - 0.543 V
     - 0.217 V
     - 0.441 V
   * - slow_hotpassives_cold
     - 0.288 V
     - 0.234 V
     - 0.282 V
     - 0.146 V
   * - fast_coldpassives
     - 0.317 V
     - 0.470 V
     - 0.308 V
     - 0.340 V
   * - fast_hot_low
     - 0.353 V
     - 0.421 V
     - 0.305 V
     - 0.256 V
   * - slow_cold_high
     - 0.258 V
     - 0.414 V
     - 0.257 V
     - 0.335 V

The buffer tails at slow_hotpassives, slow_hot and slow_hot_high, the input tail at slow_hot and slow_hot_high, the follower sinks at slow_hotpassives_cold, and the PMOS feed at slow_cold and slow_hotpassives_cold keep less than 0.25 V; they are listed in ``signoff/pending`` (see the notes on buffer tail headroom, bias feed headroom and the crossings). At slow_cold the feed and the buffer tails share about 0.44 V between them, so both cannot keep 0.25 V with the feed stacked above the base bias shunt.

Testbenches
-----------

Every bench is a plain ngspice deck in ``benches/``. ``benches/harness.spice`` places the top level between the LO source and two mixer quads. Both variants use the same decks: each configuration includes ``benches/top_cauquad.spice`` or ``benches/top_cauquad3.spice`` in its ``[spice] include``, which sets ``stages`` to 2 or 3, and the harness places ``cauquad`` or ``cauquad3`` by an ``.if`` on it. ngspice expands the subcircuits of both branches of an ``.if`` before it drops one, so the harness includes both filters' schematics; sign-off replaces the listed filter with its extracted netlist, and the other is never placed. The source is 2 x 50 ohm from 0 V common mode, with 0.503 V peak open-circuit differential amplitude (-5 dBm available, ``lo_amp`` = 0.2515 V a side), whose amplitude rises over 100 ps with a raised cosine. Each output drives ``benches/mixer_load.spice``, a quad of sg13_lv NMOS (W = 8 um, L = 0.13 um, with junction areas) with its own transconductor and IF loads on a separate supply, so that the mixer current is not counted as IP power. VCC is ``{vdd}``, and the 100 uA reference is a DC current from VCC into ``iref``. The harness's behavioural sources are bench equipment: the supply and reference ramp (``t_power``), the supply ripple tones (``ripple``) and the kick (``kick``), each idle unless a bench sets it.

Benches of ``signoff/cauquad.toml``, run by ``make test`` at tt, slow_cold, fast_hot, slow_hotpassives, slow_hot and fast_cold, except the rows with 30 seeds (irr_mismatch, supply_rejection, supply_sideband), which are judged at tt, and supply_rejection_fast_hot, which judges the psr bench's 30 seeds at fast_hot:

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - quad60
     - transient to 2 ns at 60.5 GHz
     - irr_db, irr_extracted_db, phase_error_deg, amplitude_ratio, power_mw, follower_min_ma, amplitude_i_mv, amplitude_q_mv
   * - quad
     - transients to 2 ns at 57, 60.5 and 64 GHz
     - irr_min_db (irr_min_schematic_db if the core is not the extracted one), swing_min_mvpp, vce_peak_v
   * - psr
     - AC from VCC, lo off; lo-on transients at vdd and vdd + 10 mV, and to 12 ns with ripple tones
     - psr_direct_i_db, psr_slow_i_db, psr_tone_100mhz_i_db and the like for Q and 200 MHz, psr_lo_db, psr_min_db
   * - kick
     - transient to 2 ns with the LO off and a 8 fC kick into each filter output pair at 50 ps
     - ring_decay_db, buffer_sink_i_v, buffer_sink_q_v
   * - s11
     - AC, 57 to 64 GHz
     - s11_max_db
   * - noise
     - .noise at 60.5 GHz (LO off) and a transient for the carrier
     - floor_dbc_hz, an estimate
   * - model
     - the model's block runs, then transients of the whole circuit at 57, 60.5 and 64 GHz (command ``benches/model.py`` with ``benches/model.spice``)
     - error_model_57 and the like, error_transistors_57 and the like at the outputs and error_transistors_filter_57 at the filter outputs, agreement_max, amplitude_error_max, phase_error_max_deg, irr_min_db, noise_floor_dbc_hz, rsil_shift, cmim_shift

``signoff/lo_buffer.toml`` runs the command bench ``buffer`` (``benches/buffer.py`` with ``benches/buffer.spice``), described in the section Layout of the output buffer, and prints ``swing_min_mvpp`` over I and Q at 57 and 64 GHz. ``signoff/ppf_core.toml`` runs the command bench ``core`` (``benches/core.py`` with ``benches/core.spice``): it takes the extracted core, inserts the segment inductors, drives it from the transistor lo_input, loads it with the two transistor lo_buffers and mixer quads, and prints ``irr_db`` at 60.5 GHz and the L of each segment.

Runs outside CI, each a make target that writes under ``build/``:

.. list-table::
   :header-rows: 1

   * - Target
     - Run
   * - ``make mismatch``
     - quad60 at tt over the 30 fixed seeds
   * - ``make levels``
     - quad and quad60 at LO levels of -7 and -3 dBm at the three locked corners
   * - ``make crossings``
     - quad, quad60, psr, kick, s11, headroom and the core bench at the seven crossings of ``runs/crossing_corners.toml`` and ``signoff/corners``
   * - ``make headroom``
     - ``benches/headroom.spice`` at the three locked corners
   * - ``make ramp``
     - ``benches/ramp.spice``: VCC and the reference ramp up over 20 ns with the LO already running; 1.52 us of simulated time, 77 to 84 min a corner on one thread (three corners at once on this 8-core machine)
   * - ``make ramp-bias``
     - ``benches/ramp_bias.spice``: the same ramp with the LO off to 30 us, and when vtail and the follower sinks' gate come within 1 % of the operating point
   * - ``make resistor-noise``
     - ``benches/resistor_noise.spice``: the .noise of a lone rsil and rppd against 4kTR
   * - ``make sweep-filter``
     - ``runs/filter_sweep.py``: stage capacitors and compensation frequencies on the extracted core
   * - ``make segment-margin``
     - ``runs/segment_margin.py``: the lowest IRR with more L in the segments than the bars give
   * - ``make split``
     - ``mismatch/split.py``: quad60's 30-seed spread split by device family
   * - ``make sensitivity``
     - ``mismatch/sensitivity.py``: quad60's I/Q phase against 1 fF at the filter and buffer outputs
   * - ``make tank-sweep``
     - ``runs/tank_sweep.py``: quad at the five corners and quad60 over the 30 seeds at tt for each coil and rppd shunt of the tanks
   * - ``make load-sweep``
     - ``runs/load_sweep.py``: for each tank coil and shunt (rppd or rsil) and each peaking coil and load of the input stage, quad at the corners and fast_coldpassives, the least follower current, psr without mismatch, and quad60 and psr over the 30 seeds at tt
   * - ``make series-sweep``
     - ``runs/series_sweep.py``: for each tank with a resistor of rppd, rhigh or rsil in series with the coil and an rsil shunt, quad at the corners and crossings and psr without mismatch at tt, fast_hot and fast_cold, then the product's tank with quad60 over the 30 seeds at tt and psr over the 30 seeds at fast_hot
   * - ``make fingers``
     - quad at tt with the buffer's extraction as Magic gives it and as merged, with the CPU of each
   * - ``make buffer-capacitance``
     - each net's capacitance to ground, total and largest couplings in the buffer's extraction
   * - ``make q-copy-full-width``
     - the model bench at the five corners with the Q buffer from the copy of ``fault_q_tail_half`` at full width
   * - ``make buffer-mismatch``
     - lo_buffer alone, extracted, over the 30 seeds
   * - ``make review-input``
     - the failing cases of the design review of the changed input stage
   * - ``make layout-png``
     - the picture of the drawn core in this manual, from the built GDS
   * - ``make yield``
     - ``runs/yield.py``: the model's band-wide IRR over 10,000 mismatch samples at tt, slow_cold, fast_hot, slow_hotpassives and slow_hot, written into ``doc/yield.rst`` with the 30 seeds of ``make mismatch``
   * - ``make sweep``
     - ``runs/sweep.py``: the model's sweep of the filter's poles and compensation frequencies at each corner, written into ``doc/sweep.rst``

Planted faults
--------------

Each planted fault is a patch in ``tests/faults/`` that ``signoff run`` applies to a copy of the project, with the row or command that must catch it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - ``fault_cn_sign``
     - ``cn_sign.patch``: Cn of both stages with the specification's sign at each stage pole
     - ``function``: quad60 falls to 29.05 dB at tt, 29.02 dB at slow_hot and 29.31 dB at fast_cold
   * - ``fault_cn_sign_mismatch``
     - the same patch
     - not caught: the worst of the 30 seeds under the fault is 27.21 dB (seed 7), over ``irr_mismatch``'s 27 dB, since the tank's series resistor; listed in ``signoff/pending``
   * - ``fault_q_tail_half``
     - ``q_tail_half.patch``: the Q buffer placed from a copy of the drawn buffer, made at build time from its
       extraction, with half the tail width and no tank of its own (the note on the Q tail fault)
     - ``model_amplitude_error``: the model bench, which characterizes each buffer as placed, predicts an amplitude error of 0.23 to 0.44 at the six corners
   * - ``fault_buffer_long_outputs`` (``signoff/lo_buffer.toml``)
     - ``buffer_long_outputs.patch``: the buffer's output pads drawn 176 um further up, about 10 fF more on each output, which DRC and LVS pass
     - ``buffer_swing``: 208.7 mVpp at slow_hot
   * - ``fault_long_segment`` (``signoff/ppf_core.toml``)
     - ``long_segment.patch``: one crossing segment drawn past its Cn
     - ``make check-segments`` names the segment

Measurements
------------

``cauquad/irr.py`` takes the fundamental phasor of each differential output over the whole periods that fit between 1.2 ns and the end of the run, after interpolating onto 64 points a period. With alpha = abs(Q/I) and theta = arg(Q/I) - 90 degrees,

.. math::

   \mathrm{IRR} = 10 \log_{10} \frac{1 + 2\alpha\cos\theta + \alpha^2}{1 - 2\alpha\cos\theta + \alpha^2}

so swapped outputs give a negative IRR. Swing is the peak-to-peak of each differential output over the same window, and power is VCC times the mean supply current there. The follower current is the sum of the emitter currents of each follower's instances. ``cauquad/post.py`` prints ``irr_extracted_db`` and ``irr_min_db`` only when the simulated ppf_core carries an inserted segment inductor at every Cn.

The supply rejection figure ``psr_min_db`` is the worst of three measures. The first is the small-signal transfer from VCC to each differential output with the LO off, which only mismatch makes finite. The other two hold the LO on. For slow ripple, the output phasors are taken at vdd and at vdd + 10 mV, each from its own operating point, and half their difference per volt is each sideband at LO +- ripple relative to the ripple. For fast ripple, 5 mV tones at 100 and 200 MHz ride on VCC together for 12 ns, and the sidebands at LO +- 100 MHz and LO +- 200 MHz are taken over the last 10 ns, which hold whole periods of the LO, of both tones and of every sideband. ``psr_lo_db`` is the worst lo-on figure; the tones bind.

The kick figure ``ring_decay_db`` is the lower, over I and Q, of the decay from the peak-to-peak of each differential output over the 100 ps after the kick to that over the last 100 ps of the 2 ns run. A late peak-to-peak below 1 nV is taken as the simulator's floor. A kick that moves an output by less than 1 mVpp fails the run.

The noise floor is an estimate, because ngspice has no periodic noise analysis. The output noise density at 60.5 GHz at the operating point with the LO off is set against the carrier power of a transient run. ``make resistor-noise`` shows that the kit's r3_cmc resistors give the thermal noise of their resistance in .noise, to within 0.1 % at tt, slow_cold and fast_hot.

Model
-----

``cauquad/model.py`` is a linear nodal model of the filter between the input stage and the two buffers, at one corner. The node voltages solve

.. math::

   Y v = Z_s^{-1} v_{open}

where Y holds every element of the core's netlist (the extracted one with its inserted segment inductors), the input stage's 2 x 2 output impedance Z_s at the filter inputs and each buffer's 2 x 2 input admittance at its pair of filter outputs. v_open is the input stage's open-circuit drive. Each buffer's differential output is

.. math::

   out = k \, (g_p v_p + g_n v_n)

with its small-signal gain row (g_p, g_n) and its compression k, the ratio of its large-signal output to the small-signal one at the inputs that the linear model gives it. The combined quadrature error is the root of (abs(Q/I) - 1) squared plus (arg(Q/I) - 90 degrees, in radians) squared.

``cauquad/blocks.py`` makes every parameter at the corner of its run, and the model bench and the yield and sweep benches call it afresh each time:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - R, C and the rsil body capacitance of each core device
     - operating point and AC at 60.5 GHz of each rsil and cap_cmim size of the core, at the corner, at 27 C and at the typical resistor and capacitor corner (which give the corner's shifts and the rsil temperature slope)
   * - wiring capacitance and segment L
     - the core's netlist as it is simulated
   * - Z_s and v_open
     - lo_input and lo_bias as placed in the top level, outputs open: AC with a current into each output over 57 to 64 GHz in 0.5 GHz steps, and transients at 57, 60.5 and 64 GHz with the LO at -5 dBm (v_open is interpolated between them by magnitude and phase)
   * - buffer input admittance and gain row
     - both lo_buffers and lo_bias as placed, each with a mixer quad, driven at each input in turn by AC over the same grid
   * - compression k
     - transients of the same deck at 57, 60.5 and 64 GHz, driven with the inputs that the linear model gives
   * - noise
     - .noise of each buffer with its inputs held, and of lo_input at its open outputs, at 60.5 GHz
   * - mismatch of R and C
     - 200 copies of each core device size under the kit's mismatch libraries, each size in a run of its own seed
   * - mismatch of the buffers (yield only)
     - the buffer deck under the kit's mismatch libraries with 30 seeds: each buffer's input capacitance at in_p and in_n (AC), gain and phase (transient), taken from the Q-to-I differences and drawn with their covariance, because a larger device brings both more gain and more input load

The filter may have any number of stages. Each node's stage is its distance from ``in_p`` and ``in_n`` through the filter's resistors, and its phase that of the output whose path of resistors reaches it, so the inner nets may carry any name. The families that a sweep resizes and mismatch draws on are r1, c1 and cn1 to rN, cN and cnN, where the outer capacitors cn of a stage are those whose branches carry the most segment L. The model bench, the yield and sweep benches and ``make harmonic`` take the top level's file as their one argument (default ``ip/cauquad.spice``) and find the filter there as the instance of ``ppf_core`` or ``ppf3_core``.

Block decks
~~~~~~~~~~~

Every block run is a plain ngspice deck in ``benches/model/``. ``cauquad/blocks.py`` replaces the marked include lines (``header.spice``, ``cells.spice``, ``top.spice`` and ``placed.spice``) by the run's header, cells netlist, top level and the top level's own instances of the blocks, sets the ``.param`` values of the run, and runs each deck in a folder of its own under the run folder. The transient step and window of every block run are set once, in ``benches/model/window.spice``. The top level's instances are sorted by the nets they touch: the filter is the instance of ``ppf_core`` or ``ppf3_core``, the input stage drives its inputs, each buffer takes a pair of its outputs, the bias is the one instance on ``iref``, each tank hangs on a buffer output, and each estimated route load goes with the block whose net it loads. The buffer runs thus hold both drawn buffers with their four tanks and route loads, as the top level places them; a buffer output without a tank fails the run.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Measures
   * - ``input.spice``
     - lo_input and lo_bias as placed, filter inputs open
     - dc level, Z_s, differential noise, v_open at 57, 60.5 and 64 GHz
   * - ``buffers.spice``
     - both lo_buffers and lo_bias as placed, each into a mixer quad
     - each buffer's input admittance and gain row, and its output noise with its inputs held
   * - ``buffers_large.spice``
     - the same, driven at each input by a level, a fundamental and a second harmonic
     - the buffers' outputs by transient, for compression, buffer mismatch and ``make harmonic``
   * - ``rsil.spice``, ``cmim.spice``
     - one core device of a size (``device_w``, ``device_l``)
     - resistance, and series and end admittance at 60.5 GHz, at the corner, at typical passives and at 27 C
   * - ``rsil_copies.spice``, ``cmim_copies.spice``
     - 200 copies of one size under the mismatch libraries
     - the size's relative sigma

Noise and what the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's noise floor adds each core resistor's 4kT/R, the input stage's differential noise and each buffer's own output noise at 60.5 GHz, and sets it against the model's carrier. It leaves out the buffers' input noise currents.

The model does not carry the common mode at twice the LO frequency on the filter outputs, which the buffers turn into an I/Q amplitude difference. It is most of the gap between the model and the transistors. The model bench prints the transistors' error at the filter outputs beside that at the buffer outputs: at fast_hot and 57 GHz the buffers add 0.005, where the model and the transistors agree to 0.002 at the filter outputs. ``make harmonic`` drives both buffers with the whole circuit's filter outputs, with their fundamental alone and with their second harmonic added. Only the latter gives the whole circuit's error at the buffer outputs (the datasheet, section Model, yield and filter sweep). The 2f common mode is not the same on the I and Q inputs (4.6 and 1.8 mV at fast_hot and 57 GHz), so a model of it would need both the input stage's 2f drive into the loaded filter and what each buffer puts back on its own inputs.
