# Review cases of the changed input stage

Written for the design review of the input stage whose follower sinks hang behind coil tanks
(see the design review, findings 24 to 30). A reviewer who had only
the specification and the changed plan built the stage from the plan in `lo_input_core.inc`
and wrote these decks to find faults in it. Its diagnostic variants of that netlist are kept as edits of it in `edits.py`. They model the plan, not the project's netlists:
vb_in comes from an ideal source at VCC - 0.15 V, each pad is 20 fF, and a stand-in filter of
60 ohm rsil with 30 fF loads takes the place of the drawn core. The ideal sources are test
equipment of the review, not parts of the IP.

`*_tpl.cir` are templates; `corners.py` writes one at a corner (tt, slow_cold, fast_hot,
fast_hot_lv, ss_hot_xp for slow transistors with the hot wcs passives at 1.43 V, ff_cold_xp for
fast transistors with the cold bcs passives at 1.58 V). `run.py` writes and runs the cases that
the design review cites (`make review-input`), in build/review_input. `ripple_fft.py` takes the
sidebands at LO +- 200 MHz from a ripple case's waveform.
