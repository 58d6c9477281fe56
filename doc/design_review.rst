Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. The table keeps each finding with its failing case, severity, the fix, and the test or run that covers it. Findings 11 onwards were found by a second reading of the plan and by the first integration of the circuit.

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
     - pytest of the Cn formula (``tests/test_interconnect.py``). The planted fault with the specification's sign is not built yet and stands in ``signoff/pending``.
   * - 2
     - Compensating at the stage pole leaves inner and outer branches unequal in the band. At nominal RC the filter peaks in phase error at band centre.
     - high
     - wk chosen by a sweep of the whole circuit over band and corners: 75 GHz for stage 1, 60 GHz for stage 2
     - ``quad`` at all three corners (schematic): lowest IRR 31.6 dB at tt and slow_cold, 34.8 dB at fast_hot. The model's sweep table comes with the model, not built.
   * - 3
     - An L allowance of 15 pH takes the whole corner margin.
     - high
     - L at most 10 pH an outer branch, aim 5 pH. The schematic carries 5 pH.
     - ``quad`` on the schematic with 5 pH. The extracted L per segment and ``irr`` on the extracted core come with the layout, not built.
   * - 4
     - A Q = 10 tank gives VCE near 2.0 V and band edges at 0.65 of the centre.
     - high
     - coil shunted by 201 ohm rppd, loaded Q near 2
     - ``breakdown`` met at every corner (1.35 V worst). ``swing`` met at tt and fast_hot, missed at slow_cold (203 mVpp), listed.
   * - 5
     - Two npn13G2 tails on one vtail give an I/Q amplitude sigma of 14 % and a worst of 30 near 16 dB.
     - high
     - NMOS tails with W x L = 120 um2, buffer pairs of repeated instances
     - 30-seed ``quad60`` on the schematic (``doc/notes/mismatch-30-seeds.md``): I/Q amplitude ratio sigma 1.7 %, worst IRR 24.1 dB, now set by the phase spread. ``irr_mismatch`` is listed.
   * - 6
     - Buffer base capacitance spread alone gives a worst of 30 near 29 dB.
     - medium
     - 30 fF coupling in series with the base, repeated instances, neutralization in place of a cascode (no headroom for one)
     - block run of lo_buffer at tt over seeds 1 to 30: input capacitance sigma 0.83 fF a node (the deck is not kept in the project). ``irr_mismatch`` is listed.
   * - 7
     - With R = 75 ohm the filter input is 20 to 25 ohm a side and a 4 mA follower cuts off.
     - medium
     - R = 100 ohm, followers at 5.7 mA with six Nx = 1 instances a side, sinks isolated by 33 ohm
     - ``quad60.follower_min_ma``: 1.26 mA at tt, 0.96 mA at fast_hot, 1.80 mA at slow_cold
   * - 8
     - Bases biased through the termination turn the pair off with a 0 V common-mode source.
     - medium
     - 0.6 pF DC blocks, termination centre tap to 1 pF only
     - every bench drives from 0 V common mode; ``function_tt`` met
   * - 9
     - Cn simulated without its L makes the outer branches 5 to 9 % small.
     - medium
     - 5 pH in series with each Cn in the schematic until the core is drawn
     - ``function`` at every corner on the schematic (31.6, 37.3, 43.9 dB). The analog configuration and its row come with the layout, not built.
   * - 10
     - A doubled outer segment may move the worst IRR by less than the row can catch.
     - medium
     - the layout fault is a command fault that runs the L-against-Cn test on the built GDS
     - not built, listed
   * - 11
     - Supply rejection at the ripple frequency passes whatever ripple does to the LO. A 3 mA tail moved by ripple on vtail puts sidebands at LO +- ripple that the small-signal transfer never sees.
     - high
     - ``psr`` measures the lo-on sidebands, for slow ripple from two operating points and for 100 and 200 MHz tones directly, and reports the worst with the lo-off transfer. The circuit is not fixed yet: the follower sinks of lo_input pass the ripple (``doc/notes/supply-sidebands.md``).
     - ``supply_rejection`` and the project's own row ``supply_sideband``: 25.4 dB worst of 30 seeds (26.1 dB at tt with no mismatch), missed and listed
   * - 12
     - First integration gave 29.0 dB at tt where the AC response of the same circuit gave 31.8 dB. The 2f common mode of the followers mixes with the fundamental in the compressed buffers.
     - high
     - 15 ohm between emitters and tail sink in the input pair and in the buffers, filter retuned
     - ``quad60`` and ``quad`` at all corners (``doc/notes/large-signal-phase-error.md``)
   * - 13
     - The input stage loses swing at slow_cold because rsil and the loads fall to 0.73 of nominal.
     - medium
     - none yet
     - ``swing`` missed at slow_cold (203 mVpp), listed
