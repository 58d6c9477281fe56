# Wider plate gaps alone

Before the shields, the gaps between bottom plates were widened from 0.3 to 1.0 um to cut the coupling between filter nodes. The core grew to 64.2 um, within the 65 um bound, and the extraction lowered i_p to m0 from 2.08 to 0.97 fF and m1 to m3 from 1.13 to 0.43 fF, but m0 to m1 only from 2.46 to 1.91 fF, since the adjacent tracks stayed. The core bench's deck, run in ngspice at slow_cold on that extraction with the earlier Cn sizes, gave 28.7 dB, still short of 30 dB. The stage-2 segments grew to 10.4 pH, above the 10 pH bound, because each gap lengthens the bars that span three columns.

Fix: a 0.9 um gap with a grounded Metal5 strip in it, which removes the plate coupling at a smaller width, gnd tracks between the long tracks, and 3 um wide segments, which bring stage 2 back to 9.5 pH.

A shielded version with 2 um segments then showed, in its extraction, 5.1 fF from i_p to ground against 2.5 fF from q_p, because the output of xc2a was its bottom plate and that of xc2b its top plate. xc2b and xc2d were turned over so that every stage-2 output took a bottom plate, and both outputs then carried 6.4 fF. In the later drawing described in Filter core layout, every stage-2 output takes a top plate and carries 1.4 to 1.5 fF.
