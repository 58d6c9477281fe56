# I/Q spread from the input stage's own mismatch

A 30-seed split by device family had put about 1 degree of the I/Q phase sigma at tt and 60.5 GHz on the input stage's npn13G2 area draw. That figure came by difference: 1.74 degrees with every npn13G2 drawing against 1.40 degrees with only the buffers' drawing. The difference also holds the two npn13G2 shunts of lo_bias, which set vb_in and vb_buf.

quad60 was run at tt over seeds 1 to 30 with mm_ok=0 on every device outside lo_input (lo_bias, ppf_core, both lo_buffer and the mixer loads), so that only lo_input draws. The configuration is a copy of the sign-off configuration with copies of those netlists, kept in the run folder.

| lo_input | Q/I amplitude sigma | Phase sigma | Phase mean | Worst IRR |
|---|---|---|---|---|
| first cut | 0.03 % | 0.03 deg | +2.97 deg | 31.5 dB |
| with the follower tank | 0.07 % | 0.03 deg | +2.48 deg | 32.9 dB |

The input stage's own draw adds almost nothing to the I/Q spread in either version, so the 1 degree found by difference does not come from it. The lo_bias shunts, whose draw moves the buffers' operating point and so the part that the buffers' own draw contributes, are the next candidate. They have not been split out.
