# Diagnosis of the supply sidebands at fast_hot

These scripts made the diagnosis and attempt tables of the note on supply sidebands at the
corners (fast_hot figures marked as tone copies). Each run is a copy of benches/psr.spice as
signoff writes it, cut down to the part with 5 mV tones at 100 and 200 MHz on VCC, and
recording the ripple and the modulation of the carrier at inner nodes. `variant.py` edits the
copy's cells for diagnosis only, some with ideal sources or controlled sources that never enter
the IP. The edits match lines of the netlists as they stood before the change that the note
describes, so they repeat on a checkout of the parent of the commit "Halve the ripple that
reaches the follower sink gates and the buffer bases, ...", with this folder copied in:

    make netlists
    signoff sim signoff/cauquad.toml psr --corner fast_hot --samples 0 --out build/psr_fh0
    python3 runs/psr_diagnosis/variant.py build/psr_fh0/spec/psr/fast_hot fh_base base
    runs/psr_diagnosis/run.sh fh_base

with any key of `variant.py` in place of `base`. `dc.txt` and the DC table at the top of
`variant.py` hold the mean node voltages at fast_hot that the replica sinks are held at.
