Design review
=============

Each finding below keeps its failing case, its severity, the fix, and the test or run that covers it now. Findings 1 to 10 come from the review of the plan before design work, by reviewers who had only the requirements and the plan. Findings 11 to 17 come from the review of the first cut of the whole circuit, with short runs at corners and at crossings that the locked corners do not cover. Findings 18 to 23 were met while integrating the circuit and drawing the filter core. Findings 24 to 30 come from the review of the changed input stage (follower sinks behind coil tanks), by a reviewer who had only the specification and the changed plan. Findings 31 and 32 were met while building the model. Findings 33 to 37 come from the review of the plan for the three-stage variant, the branch legs and the drawn buffer, by a reviewer who had only the specification, the plan and this record. Findings 38 to 49 come from the review of the first three-stage landing, with its inserted netlists solved between ideal ports, and of the revised plan for the drawn buffer and the redrawn three-stage core. Findings 50 and 51 were met at corners that the project added after the drawn buffer landed.

Unless a row says otherwise, figures are from the whole circuit with the drawn and extracted filter core and its inserted segment inductors, and every other block on its schematic; the run that makes each is named. The corner crossings are those of ``runs/crossing_corners.toml`` and ``signoff/corners`` (see the note on corner crossings).

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cn = C/(1 - w0^2 L C) enlarges the outer capacitor. With 15 pH the ideal filter falls from 29 dB to 23 dB over band and RC span.
     - high
     - Cn = C/(1 + wk^2 L C) in ``ip/ppf_core.spice`` and ``cauquad/interconnect.py``
     - pytest of the Cn formula and of the Cn sizes against the L of the built GDS (``tests/test_interconnect.py``). The planted fault ``fault_cn_sign`` (``tests/faults/cn_sign.patch``, Cn with the specification's sign at each stage pole) takes quad60 to 29.05 dB at tt and 29.02 dB at slow_hot with both buffers drawn, so ``function`` catches it. The entry ``fault_cn_sign_mismatch`` leaves ``irr_mismatch`` at 27.21 dB worst of 30 seeds (seed 7) with the tank of finding 51 and is a listed miss; it was caught with 26.83 dB with the tank of finding 50. With the bars alone in L (4.3 and 9.6 pH) the same fault left quad60 at 30.3 dB and was a listed miss on ``function``.
   * - 2
     - Compensating at the stage pole leaves inner and outer branches unequal in the band.
     - high
     - wk chosen by a sweep of the whole circuit over band and corners, on the drawn core with every branch's L: 85 GHz for stage 1, 70 GHz for stage 2
     - ``irr`` at every corner (``quad``): lowest 33.4, 30.9 and 32.6 dB at tt, slow_cold and fast_hot, and 32.1 dB at slow_hotpassives. ``make sweep-filter`` repeats the sweep on the drawn core. ``make sweep`` (``doc/sweep.rst``) was run in the model on the core drawn before, with the bars alone in L and compensation at 75 and 60 GHz, and has not been repeated.
   * - 3
     - An L allowance of 15 pH takes the whole corner margin.
     - high
     - L at most 10 pH an outer branch, aim 5 pH
     - ``make check-segments`` prints each drawn branch's L, bar, legs and vias (9.65 pH in stage 1 and 5.85 pH in stage 2 of the two-stage core) and holds it to 10 pH and to its Cn; ``irr`` on the extracted core. Stage 1 misses the 5 pH aim. The three-stage core misses the bound (finding 34).
   * - 4
     - A Q = 10 tank gives VCE near 2.0 V and band edges at 0.65 of the centre.
     - high
     - coil shunted by a resistor, now in the top level's tank: 225 pH with 10 ohm of rppd in series and 1300 ohm of rsil, tuned below the band (findings 50 and 51)
     - ``breakdown`` at every corner (1.55 V worst, fast_cold) and at the crossings (1.56 V, fast_coldpassives); ``swing`` at every corner.
   * - 5
     - Two npn13G2 tails on one vtail give an I/Q amplitude sigma of 14 % and a worst of 30 near 16 dB.
     - high
     - NMOS tails with W x L = 200 um2, buffer pairs of repeated instances
     - ``irr_mismatch``: amplitude sigma 1.26 %, worst of 30 seeds 29.96 dB with both buffers drawn, met (finding 51).
   * - 6
     - Buffer base capacitance spread alone gives a worst of 30 near 29 dB.
     - medium
     - coupling capacitor in series with the base, repeated instances, neutralization in place of a cascode (no headroom for one)
     - ``make buffer-mismatch`` on the drawn, extracted buffer: input capacitance sigma 0.42 fF (in_p) and 0.69 fF (in_n), within the budget of 1 fF a node; the schematic buffer gave 0.93 and 1.20 fF, with three attempts recorded in the note on the buffer input capacitance spread.
   * - 7
     - With R = 75 ohm the filter input is 20 to 25 ohm a side and a 4 mA follower cuts off.
     - medium
     - R1 = 86.8 ohm with C1 at 1.25 times, followers at 5.8 mA with six Nx = 1 instances a side, sinks behind tanks
     - ``quad60.follower_min_ma``: 0.69 mA at tt; at the crossings down to 0.19 mA (fast_coldpassives). See finding 25.
   * - 8
     - Bases biased through the termination turn the pair off with a 0 V common-mode source.
     - medium
     - 0.6 pF DC blocks, termination centre tap to 1 pF only
     - every bench drives from 0 V common mode; ``function_tt``
   * - 9
     - Cn simulated without its L makes the outer branches 5 to 9 % small.
     - medium
     - the core is drawn; its extraction gets the L of each drawn segment inserted (``make netlists``)
     - ``core_irr`` in ``signoff/ppf_core.toml``, and every whole-circuit bench on the inserted netlist; ``post.core_is_extracted`` refuses to print ``irr_min_db`` or ``irr_extracted_db`` on a netlist without the segments.
   * - 10
     - A doubled outer segment may move the worst IRR by less than the row can catch.
     - medium
     - the layout fault is a command fault that runs the L-against-Cn test on the built GDS
     - ``fault_long_segment`` in ``signoff/ppf_core.toml``: caught, naming segment xc2c

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Swing misses at slow_cold (203 mVpp) and at slow transistors with the fast_hot passives (254 mVpp).
     - high
     - rppd collector loads, follower sinks behind tanks, tail and sinks with longer channels that carry more current where the transistors are slow (the notes on slow_cold swing and on drive corner tracking)
     - ``swing`` at every corner (465.4, 351.7 and 537.6 mVpp) and at the crossing slow_hotpassives (302.5 mVpp), which ``signoff/cauquad.toml`` keeps as a corner of its own. The aim of 330 mVpp is not reached at that crossing.
   * - 12
     - Supply ripple with the LO on puts sidebands 25.4 dB below the ripple, through the follower sinks.
     - high
     - sink gates filtered from vtail by 40 pF, longer sinks, tank tuned into the band, buffer bases on 1 kohm and L = 1 um buffer tails (the notes on supply sidebands and on supply sidebands at the corners)
     - ``supply_rejection`` and ``supply_sideband``, which judge 30 seeds at tt: 33.01 dB worst, met; ``supply_rejection_fast_hot``, the same seeds at fast_hot: 32.61 dB, met. The same bench with no mismatch gives 32.1 dB at slow_cold, 33.5 dB at slow_hotpassives, 35.8 dB at slow_hot and 34.4 dB at fast_hot, and 28.1 dB at fast_cold, listed, with the tank of finding 51.
   * - 13
     - Systematic phase error +2.94 degrees, phase sigma 2.28 degrees, amplitude sigma 1.7 %: worst of 30 seeds 24.1 dB.
     - high
     - 5 mA buffer tails with a lower tank resistance, the filter redrawn and retuned on its extraction
     - ``irr_mismatch`` with the extracted core and both buffers drawn: worst 29.96 dB, met, phase sigma 0.40 degrees, amplitude sigma 1.26 % (budget 1.5), systematic +2.53 degrees (budget 2.5, listed). ``make split`` repeats the family split (the note on the mismatch split); last run with the tank of finding 50, it gave the mixer quads' MOS 0.32 degrees and 1.11 %, the buffers' npn13G2 0.12 degrees and 0.77 %.
   * - 14
     - The over-neutralized buffers had no stability row.
     - medium
     - ``benches/kick.spice`` and the locked row ``stability``
     - ``stability``: at least 156 dB of decay at every corner and crossing
   * - 15
     - Follower sinks at 0.176 V and the PMOS feed at 0.147 V at crossings; the manual claimed more.
     - medium
     - follower sinks behind tanks with no dc drop; PMOS feed four times wider; the headroom table corrected
     - ``make headroom`` and ``make crossings``: follower sinks keep 0.235 V at least (slow_hotpassives_cold); the PMOS feed keeps only 0.187 V at slow_cold and 0.146 V at slow_hotpassives_cold, all listed; the buffer tails keep 0.254 V at slow_cold with the 6 ohm tail isolation and 0.240 V at slow_hotpassives, listed (the notes on buffer tail headroom and PMOS feed headroom).
   * - 16
     - Only -5 dBm was simulated.
     - medium
     - margins at -7 and -3 dBm recorded
     - ``make levels`` (quad and quad60 at both levels and the three corners), figures in the note on LO level margins
   * - 17
     - Figures in the notes came from runs the project did not keep.
     - low
     - every cited run kept as a bench or a make target outside CI
     - ``make buffer-mismatch``, ``make sweep-filter``, ``make segment-margin``, ``make split``, ``make sensitivity``, ``make headroom``, ``make review-input``, and the diagnosis scripts in ``runs/psr_diagnosis``; each note names its run

Integration and layout
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - First integration gave 29.0 dB at tt where the AC response of the same circuit gave 31.8 dB. The 2f common mode of the followers mixes with the fundamental in the compressed buffers.
     - high
     - a resistor between the emitters and the tail sink in the input pair (7.4 ohm) and in the buffers (8 ohm, since taken to 6 ohm for the tail's headroom); a tank shunt capacitor that gives the 2f common mode a path
     - ``quad60`` and ``quad`` at every corner (the note on the large-signal phase error)
   * - 19
     - The first drawn core coupled filter nodes through adjacent plates and tracks: 26.6 dB at slow_cold on the core bench.
     - high
     - grounded strips between plates that would couple filter nodes, gnd tracks between long tracks, plates turned
     - ``core_irr`` at every corner (the note on plate coupling)
   * - 20
     - The lighter drawn core raised every pole, and the band edges at the RC extremes lost IRR (28.3 dB at slow_cold).
     - high
     - filter retuned on the extraction: R1 86.8 ohm, C1 45.3 fF, R2 94.7 ohm, C2 19.9 fF
     - ``irr`` at every corner; ``make sweep-filter``
   * - 21
     - The legs that join each segment bar to its plates (TopMetal1 tabs and Metal5 strips) are not part of the segment and add no L in the inserted netlist. By Grover's formula on the drawn shapes they add about 1 to 4 pH a branch in stage 1 and up to about 10 pH in stage 2 (the 10.2 um TopMetal1 leg alone is 4.6 pH), which would take stage 2 past the 10 pH bound.
     - medium
     - first none, with the margin measured by ``make segment-margin`` (30.25 dB lowest with 6 and 12 pH added); then the core redrawn with every leg in L (finding 34)
     - ``make check-segments``; ``irr`` at every corner
   * - 22
     - The first-cut split put about 1 degree of phase sigma on the input stage's npn13G2, by difference. Run alone, the input stage gives 0.03 degrees.
     - low
     - the figure corrected in the notes
     - the note on the input stage's mismatch
   * - 23
     - The planted fault with the specification's Cn sign moved quad60 at tt only from 33.9 to 30.3 dB and the lowest ``irr`` at tt to 30.2 dB (runs of a patched copy before the last buffer change), so neither ``function`` nor ``irr`` catches it.
     - medium
     - a second entry of the same fault on ``irr_mismatch``; the design is not made weaker to catch it. With every branch's L in the redrawn core, ``function`` catches it too (29.0 dB at tt).
     - ``fault_cn_sign`` (29.02 dB at slow_hot) in ``signoff/cauquad.toml``; ``fault_cn_sign_mismatch`` (27.21 dB worst of 30 seeds) is a listed miss

Review of the changed input stage
---------------------------------

The reviewer built the stage from the changed plan in a stand-alone model (vb_in from an ideal source at VCC - 0.15 V, 20 fF pads, a stand-in filter of 60 ohm rsil with 30 fF loads) and ran it at tt, the locked corners and two crossings. Its decks are in ``tests/cases/review_lo_input`` and ``make review-input`` runs the cases cited here. The figures in the failing-case column are from that model; those in the last column are from the project's circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - A 10 mV, 200 MHz ripple on VCC modulates the LO with no mismatch: sidebands 26.6 dB below the ripple at tt, 24.7 dB at fast transistors with the cold passives (``ripple_k0_v1``). The L = 1.5 um sinks are only 650 ohm (``sink_ro``); ideal sinks give 36.2 dB, and the gate filter gains 1.8 dB.
     - high
     - see finding 12
     - ``supply_rejection`` at every corner; ``make crossings`` gives 27.9 to 35.4 dB at the crossings (listed)
   * - 25
     - The followers come near cut-off: the least follower current is 61 to 76 uA at fast transistors with the cold passives and 0.21 mA at fast_hot (``tran``).
     - medium
     - none yet; the least current is watched
     - ``quad60.follower_min_ma``: 0.69 mA at tt, 0.18 mA at fast_coldpassives, 0.27 mA at fast_hot_low (``make crossings``); at -3 dBm the followers cut off for part of the period at fast_hot (``make levels``). IRR and swing hold in all of these.
   * - 26
     - At slow_cold the L = 2 um tail keeps its current only for vb_in of 1.25 V or more, and the feed caps vb_in near 1.28 V (``vbwindow``).
     - medium
     - none yet
     - ``make headroom``: the input tail keeps 0.255 V at least (slow_cold); ``swing`` at slow_cold
   * - 27
     - The PMOS feed leaves saturation hot at 1.43 V and passes ripple to vb_in (``pfeed2``: 0.10 V, 0.67 V/V).
     - medium
     - the feed four times wider; the level of the VBE multipliers is not changed
     - ``make headroom``: 0.146 V at slow_hotpassives_cold, listed
   * - 28
     - The sink gate filter settles slowly at power-up: 99 % of the sink current at 10.9 us (``powerup``).
     - low
     - none; power-up time stated
     - ``make ramp``: 1.5 us after a 20 ns supply ramp with the LO on, vtail and the sink gate stand at 0.31 and 0.22 V of 0.45 V at tt, with no latch or oscillation; ``make ramp-bias``: within 1 % of the operating point after 10.5 to 15.1 us over the corners (the note on corner crossings)
   * - 29
     - The tank's resonance moves from 57.8 to 63.8 GHz with the cap_cmim corner, and the branch is 285 ohm at the band edge at its worst (``tank``).
     - low
     - none needed
     - ``swing`` and ``irr`` at every corner and crossing
   * - 30
     - With 20 fF of pad capacitance the input return loss is -8.7 to -9.8 dB (``match``).
     - low (stretch row)
     - none yet
     - ``return_loss`` (stretch): -13.8, -11.6 and -13.8 dB at tt, slow_cold and fast_hot without a pad model. The benches carry no pad capacitance.

The reviewer found the followers' negative input conductance (down to -6.4 mS at fast_hot near 131 GHz) held off by the 86 ohm collector loads, and a kick decaying by over 80 dB in 1 ns at every corner (``stab``, ``kick``). It did not check mismatch, the real filter and buffers, lo_bias, the layout, noise, breakdown or the coil's tolerance.

Findings met while building the model
-------------------------------------

The model's figures are from the model bench of ``signoff/cauquad.toml`` at each corner and from ``make yield``. The planted fault ``fault_q_tail_half`` (``tests/faults/q_tail_half.patch``, the Q buffer's tail at half the I buffer's width) moves the model's amplitude error from 0.006 to about 0.3 at tt, and the project's row ``model_amplitude_error`` (at most 0.03) catches it at every corner (the fault entry of ``signoff run``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The model first drew each buffer's gain, phase and input capacitance as independent normals from each buffer's own spread over 30 seeds. The bias moves both buffers alike in a seed, and a larger device brings more gain and more input load together, so the model's Q/I amplitude spread came out far above the transistors'.
     - medium
     - each buffer's spread taken from the Q-to-I differences and drawn with the covariance of its four terms
     - ``make yield``: at tt and 60.5 GHz the model's amplitude sigma is 1.12 % against 0.75 % for the 30 seeds of ``make mismatch``, its phase sigma 1.37 against 1.44 degrees (``doc/yield.rst``); the note on the model's buffer mismatch
   * - 32
     - The model leaves out the common mode at twice the LO frequency on the filter outputs, which the buffers turn into an I/Q amplitude difference. At fast_hot it is most of the model's gap of 0.0072 to the transistors.
     - low
     - none; the row holds with 0.0028 to spare
     - ``model_agreement`` at every corner (0.0027, 0.0012, 0.0072 and 0.0025); ``make harmonic``; the note on the model and the second harmonic


Review of the three-stage variant and the drawn buffer
------------------------------------------------------

The figures of the two-stage product are from ``signoff run signoff/cauquad.toml`` and ``make mismatch`` with the redrawn core, whose every branch carries the L of its drawn path. Those of the three-stage variant are from ``make variant3`` (its configuration, ``runs/cauquad3.toml``, stands outside CI) and from ``make size3`` on schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - Nothing pays for the third stage's loss. At slow_hotpassives and 64 GHz the buffers are far from switching, so the loss reaches the output, about 220 mVpp against 300 by the reviewer's estimate.
     - high
     - size the variant before it is drawn, moving power between blocks within 40 mW
     - not fixed. ``make size3``: the schematic three-stage variant gives 260 mVpp at slow_hotpassives, 312 mVpp with the tank shunts at 1.3 times, and 337 mVpp only with 43 mW. ``make variant3``: 182.4 mVpp with the first drawn core. The ``swing`` row of the variant is listed (``cauquad3`` in ``signoff/pending``, the note on three-stage sizing).
   * - 34
     - The legs that join each bar to its plates put the stage 2 branch near 12 pH against 10, and the inner branches' legs are in no netlist.
     - high
     - both cores redrawn from one script; every branch's path (bar, legs and vias) read from the GDS and inserted; each outer Cn sized for its excess over the inner branch of its stage; compensation frequencies taken again from ``make sweep-filter`` (85 and 70 GHz)
     - ``make check-segments``: the two-stage branches carry 9.65 and 5.85 pH; the three-stage ones 21.3, 24.9 and 20.7 pH, listed (``ppf3_core_branch_inductance``). ``tests/test_interconnect.py`` holds a bar with two legs written by the test to the sum of its pieces and refuses a metal that the stack lacks. ``irr`` of the two-stage product: 33.4, 30.9, 32.6 and 32.1 dB at tt, slow_cold, fast_hot and slow_hotpassives.
   * - 35
     - Two full product configurations would double CI's CPU; the 30-seed psr run alone is two thirds of it.
     - high
     - set each bench's step and window by convergence runs before the second configuration enters CI
     - in part: ``make convergence`` sets every whole-circuit bench's step and window (the note on bench convergence), and ``time .ci/run`` on a clean clone gives 84 CPU-min and 19.0 min against 169 CPU-min and 35.6 min for the landing before, on the same machine under the same kind of load. psr still takes three transients a seed, at 44 % of its former CPU, so the three-stage configuration is kept outside ``signoff/`` (``bench_cost`` and ``cauquad3`` in ``signoff/pending``).
   * - 36
     - The drawn buffer adds collector and base capacitance that detunes its tank, against a swing margin of 0.07 dB.
     - high
     - the tank moved into the top level (``lo_tank``) and centred on the extracted capacitance, 172 pH; the shunt raised to 135 ohm for the swing; the coil's leads from the cell's TopMetal2 pads stated in ``ip/coil.spice``; the output pads mirror images
     - ``buffer_swing`` of ``signoff/lo_buffer.toml`` and ``swing`` of the product, now with the tank of finding 51: 339.6 mVpp at slow_hotpassives and 314.2 mVpp at slow_hot. With the schematic's tank the drawn buffer gave 263.9 mVpp (the note on swing with the drawn buffer, ``make tank-sweep``). The reference manual's section Output buffer sets the extracted capacitance of every net against the estimates it replaced (``make buffer-capacitance``). The planted fault ``fault_buffer_long_outputs`` (about 10 fF more on each output) takes ``buffer_swing`` to 208.7 mVpp at slow_hot.
   * - 37
     - Extraction may merge the buffer's parallel npn13G2 instances into one device with one area draw.
     - medium
     - extraction keeps each npn13G2 instance; only the MOS tail's fingers are merged, into one device of 56 fingers as in the schematic
     - ``tests/test_cells.py`` holds both Magic's extraction and the merged netlist to the schematic's four npn13G2 instances, and sees a merged pair written by the test; ``tests/test_extraction.py`` keeps every npn13G2 line through the merge

Review of the first three-stage landing
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - The one row of capacitors for three stages cannot hold the L bound, and its I outputs pass over other phases' nodes: couplings that only I carries leave I and Q 4.2 % apart, 30.8 dB over band and RC span as extracted against 43.9 dB without them.
     - high
     - the floorplan rule replaced by bounds: each stage's crossings within its own columns, I and Q outputs by image paths, no output net over another phase's node
     - not fixed: the three-stage core is not redrawn yet (``ppf3_core_branch_inductance`` and ``review_three_stage`` in ``signoff/pending``)
   * - 39
     - The first three-stage core's parasitic capacitance costs 3.3 dB of drive, where the two-stage core loses 1.6 dB.
     - high
     - a compact floorplan, and a parasitic split that names the capacitances to move
     - not fixed (``review_three_stage``)
   * - 40
     - The tank shunts, the lever found for the variant's swing, sat in the shared lo_buffer, so the two-stage product would pay for them in mismatch and a drawn buffer would fix one Q for both.
     - high
     - the tanks (coil and shunt) placed in each top level as ``lo_tank``, so one drawn lo_buffer serves both variants
     - ``ip/lo_buffer.spice`` holds no coil or shunt; both tops place ``lo_tank`` on each buffer output. ``tests/test_cells.py`` holds that both tops place the same lo_buffer on each side and one tank on each output. The variant's own tank cell comes with the three-stage round.
   * - 41
     - The variant's own 32 dB mismatch row is tight at today's spread: the median worst of 30 seeds is 31.5 dB.
     - medium
     - the variant's tank chosen with ``make yield`` and the 30 seeds beside its swing
     - not fixed (``review_three_stage``). The two-stage product passes its ``irr_mismatch`` with 29.96 dB since its tank was tuned below the band (findings 50 and 51).
   * - 42
     - Both extracted cores hold floating metal at the lower head of each resistor, about 2.2 fF to ground each.
     - low
     - tie or remove each piece
     - not fixed for the cores (``review_three_stage``). The drawn buffer holds no floating metal; its extraction's only loose nodes are the bodies of its rsil and rppd resistors, which Magic gives as nets of their own.
   * - 43
     - The variant is kept outside CI for its misses, though the CPU of CI leaves room for it.
     - medium
     - cauquad3 into ``signoff/`` with its misses listed
     - not fixed (``cauquad3``)
   * - 44
     - The two-stage core is compensated at 85 and 70 GHz, and the model sweep that weighs that against the stage poles was run on the former core.
     - low
     - ``make sweep`` on the redrawn core, and the datasheet's lowest IRR at the stage poles beside the chosen
     - not fixed (``review_three_stage``)
   * - 45
     - The harness includes both tops, so two tank cells of one name would collide, and ngspice keeps the first definition with only a warning.
     - high
     - each variant's tank a cell of its own name and file
     - ``tests/test_cells.py`` holds that no subcircuit is defined twice across the harness's includes and the blocks. Both tops place ``lo_tank`` until the variant's own tank comes with the three-stage round. Run logs still warn of one redefinition, ``coil``, because sign-off copies the shared coil into every cell that uses it (lo_input and lo_tank); the copies are the same file.
   * - 46
     - The variant's swing aim and its mismatch rows cannot both close on the tank if the core loses as much drive as the two-stage core.
     - high
     - the swing from the core first, then the tank chosen by the binding mismatch row
     - not fixed (``review_three_stage``)
   * - 47
     - The drawn buffer can take the product's 0.18 dB of swing margin, and the routes between drawn cells are in no netlist.
     - medium
     - estimated wire loads for every route between cells in the tops, I and Q mirror images; the product's own tank the first lever
     - the tops carry 1 fF on each route between cells (input stage to core, core to buffers, buffers to the mixer). The drawn buffer took the swing at slow_hotpassives to 263.9 mVpp, and the product's tank brought it back, now 225 pH with 10 ohm of rppd in series and 1300 ohm of rsil, with 339.6 mVpp there (findings 50 and 51).
   * - 48
     - Stacking the stages with a resistor row between capacitor rows puts the links between stages into the branches, and the resistors' straps carry L that nothing inserts.
     - medium
     - the bound on every branch's whole path, straps included
     - not fixed (``review_three_stage``)
   * - 49
     - ``fault_q_tail_half`` patched the top with a copy of the old buffer, tank included, which would put two tanks on the Q outputs.
     - medium
     - the fault's copy of the Q buffer equal to the drawn buffer but for the tail at half width, with no tank
     - ``fault_q_tail_half`` makes its Q buffer at build time from the drawn buffer's merged extraction, renamed, with the tail at half width (``tests/faults/q_copy.py``, with its tests), and places it with no tank of its own; ``model_amplitude_error`` catches it with 0.23 to 0.44 at the six corners (``signoff run``). The same copy at full width gives the product's figures to every printed digit, 0.0019 to 0.0059 at the five corners of that run (``make q-copy-full-width``, the note on the Q tail fault).

Findings met after the drawn buffer landed
------------------------------------------

The figures are from ``signoff run signoff/cauquad.toml``, ``make load-sweep`` and ``make series-sweep``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 50
     - Slow transistors hot with low passives (slow_hot) give 229.2 mVpp, a corner no run judged.
     - high
     - tank 225 pH below the band with an rsil shunt (finding 51 adds its series resistor); 30 pH peaking on the input loads
     - ``swing`` at slow_hot: 314.2 mVpp; ``make load-sweep``
   * - 51
     - Fast transistors cold give 1.61 V peak VCE; fast_hot seeds give 29.73 dB supply rejection.
     - high
     - 10 ohm rppd in series with the coil; shunt 1300 ohm, 0.5 um wide
     - ``breakdown``: 1.55 V; ``supply_rejection_fast_hot``: 32.61 dB; ``make series-sweep``
