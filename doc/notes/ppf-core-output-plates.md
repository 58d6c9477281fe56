# Output plates and their strips

The redrawn two-stage core turns stage 2 over, so that its bars reach the filter nodes on the top plates through TopVia2 alone, and the outputs take the bottom plates. The first such drawing kept a grounded Metal5 strip in every gap between bottom plates of different nets, centred in the gap as before. It passed DRC and LVS, but quad60 at tt fell to 28.3 dB, with a phase error of 3.9 degrees and a Q/I amplitude ratio of 1.035.

The extraction gave i_p 4.75 fF to ground against 3.33 fF on q_p: the bottom plate of xc2a had a strip on both sides, that of xc2b on one side and the grounded dummy 0.9 um away on the other. Each strip put about 1.4 fF on the plate beside it. Deleting couplings from the inserted netlist did not help (m1 to m3, the largest at 2.45 fF, gave 27.6 dB without it), while 1.42 fF added from q_p and q_n to ground gave 31.3 dB.

Each step below is the extracted core with its branch inductors in the whole circuit, `signoff sim signoff/cauquad.toml quad60` or `quad --corner tt,slow_cold,fast_hot,slow_hotpassives --samples 0 -j 2`, with `-D core=` pointing at each drawing's inserted netlist.

| Strips beside the output plates | i_p, q_p to ground | lowest IRR, tt, slow_cold, fast_hot, slow_hotpassives | least swing, slow_hotpassives |
|---|---|---|---|
| both sides of each, centred | 4.75, 4.78 fF | 31.3, 33.9, 32.9, 32.4 dB | 291.4 mVpp |
| both sides, next to the driven plate | 3.84, 3.86 fF | 31.4 dB at tt | 294.1 mVpp |
| none | 1.36, 2.08 fF | 34.6, 30.7, 29.5, 29.1 dB | 304.3 mVpp |
| only where an output faces a single input | 1.36, 2.99 fF | 32.4, 32.7, 32.4, 31.9 dB | 303.7 mVpp |

With no strip, the lighter outputs raised the swing and the IRR at tt, but the input-to-output couplings (q_p to in_n 0.5 fF, uncancelled) cost IRR at the band edges of the outer corners. The bottom plate of i_p lies between those of in_p and in_n, whose couplings to it (0.69 and 0.59 fF) nearly cancel, so it needs no strip, and q_p needs one only on the side of in_n.

Fix: a strip only between an output plate and a single input, placed 0.24 um from the driven plate, and none beside the grounded dummy. The drawing with this rule is the one described in Filter core layout.
