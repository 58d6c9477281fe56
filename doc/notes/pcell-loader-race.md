# Two core builds at once

The first run of the two fault entries on the Cn sign (`signoff run signoff/cauquad.toml --only faults`) built both patched copies at the same time, and one build stopped in `layout/ppf_core.py` with `FileNotFoundError: /tmp/pnpMPA_code_pre.py`. The kit's PCell library writes each preprocessed PCell module to one fixed name in the temporary folder, loads it and deletes it, so two processes that load the library together delete each other's file. A fault whose build crashes is no catch, so the run would have failed for a reason that has nothing to do with the design.

Fix: `load_kit` in `layout/ppf_core.py` points Python's temporary folder at a folder of its own for the time it takes to load the library, and removes it afterwards. Two builds started together (`python3 layout/ppf_core.py /tmp/x1.gds & python3 layout/ppf_core.py /tmp/x2.gds`) now both write their GDS, and CI runs both fault entries.
