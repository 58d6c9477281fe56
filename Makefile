SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/cauquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all quad60 test pytest signoff mismatch clean

all: quad60

quad60:
	$(SIGNOFF) sim $(CONFIG) quad60 --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# 30 fixed-seed mismatch samples of quad60 on the schematic, outside CI
mismatch:
	$(SIGNOFF) sim $(CONFIG) quad60 --corner tt --samples 30

.PHONY: split sensitivity buffer_mismatch

# quad60's 30-seed spread split by device family, outside CI
FAMILIES ?=
split:
	$(PYTHON) mismatch/split.py -j 2 $(FAMILIES)

# quad60's I/Q phase against 1 fF at the filter and buffer outputs, outside CI
sensitivity:
	$(PYTHON) mismatch/sensitivity.py

# lo_buffer alone over the 30 fixed seeds, outside CI
buffer_mismatch:
	$(SIGNOFF) sim mismatch/buffer.toml buffer --corner tt --samples 30 -j 2 --out build/buffer_mismatch

clean:
	rm -rf build spec
