# Three-stage branch inductance

The three-stage core is drawn by the same script as the two-stage one, in one row of capacitors. Its branches come to 21.3 pH (stage 1), 24.9 pH (stage 2) and 20.7 pH (stage 3) (`make check-segments`), against the 10 pH bound.

Each crossing runs from the hub of its net on the far side of the axis to its outer capacitor, so its bar spans every column between the axis and either end. The hubs of the stage 1 and stage 2 crossings are the two plates of xc1d (xc1b on the p side), and that of the stage 3 crossing an output plate of xc2d. With one of them in the column next to the axis, the outer capacitors xc1a, xc2a and xc3a and the other hub take the next four columns, so some bar spans at least three columns of 3 to 5 um with their gaps. A 2 um bar of 15 um alone is about 7 pH, and the stage 1 and stage 3 bars run beside the row, where each end adds a Metal5 tab, TopVia1 and TopVia2 (about 2.2 pH an end), the stage 3 ones on a second level further out. No order of the six columns that keeps xc1a beside xc2b and xc2a beside xc3b brings every branch near 10 pH.

The bound needs a floorplan in which each crossing's hub and outer capacitor both stand near the axis, which one row of capacitors for three stages does not allow. Each Cn of the three-stage core is sized for its drawn L at 60.5 GHz, and `core_irr` holds at every corner (`signoff run signoff/ppf3_core.toml`).

Not fixed: the three-stage branches stay above 10 pH.
