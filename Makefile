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

clean:
	rm -rf build spec
