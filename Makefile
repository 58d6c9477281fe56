SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/cauquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS := build/gds/ppf_core.gds
EXTRACTED := build/extracted/ppf_core.spice
INSERTED := build/netlists/ppf_core_lc.spice

.PHONY: all quad60 test pytest signoff mismatch clean gds netlists check-segments

all: quad60

quad60:
	$(SIGNOFF) sim $(CONFIG) quad60 --corner tt --samples 0

test: pytest netlists signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# the drawn filter core, its extraction and the extraction with the segment inductors
gds: $(GDS)

$(GDS): layout/ppf_core.py ip/ppf_core.spice
	$(PYTHON) layout/ppf_core.py

$(EXTRACTED): $(GDS) ip/ppf_core.spice signoff/ppf_core.toml
	$(SIGNOFF) extract signoff/ppf_core.toml ppf_core

$(INSERTED): $(GDS) $(EXTRACTED) cauquad/interconnect.py
	$(PYTHON) -m cauquad.interconnect insert $(GDS) $(EXTRACTED) $@

netlists: $(INSERTED)

# drawn segment inductance against the Cn sizes of the schematic
check-segments: $(GDS)
	$(PYTHON) -m cauquad.interconnect check $(GDS)

# 30 fixed-seed mismatch samples of quad60 on the schematic, outside CI
mismatch:
	$(SIGNOFF) sim $(CONFIG) quad60 --corner tt --samples 30

clean:
	rm -rf build spec
