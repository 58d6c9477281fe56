SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/cauquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the drawn filter cores, both from layout/ppf_core.py
CORES ?= ppf_core ppf3_core
GDS := $(CORES:%=build/gds/%.gds)
EXTRACTED := $(CORES:%=build/extracted/%.spice)
INSERTED := $(CORES:%=build/netlists/%_lc.spice)

.PHONY: all quad60 test pytest signoff gds netlists check-segments layout-png mismatch yield sweep harmonic levels crossings headroom ramp ramp-bias resistor-noise sweep-filter segment-margin split sensitivity buffer-mismatch review-input plots variant3 size3 tank-sweep load-sweep series-sweep fingers buffer-capacitance convergence q-copy-full-width clean

all: quad60

quad60: netlists
	$(SIGNOFF) sim $(CONFIG) quad60 --corner tt --samples 0

# the drawn cells' netlists first, since the tests read the extracted buffer
test: netlists pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration at once, each into its own log, printed in turn. signoff splits -j evenly
# among a configuration's planted faults and runs them together, so -j 18 gives each of cauquad's
# three faults a job for each of its six corners instead of two. The four runs share the cores.
SIGNOFF_JOBS ?= 18
signoff:
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/logs/signoff_$$name.status; \
	  ( $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) > build/logs/signoff_$$name.log 2>&1; \
	    echo $$? > build/logs/signoff_$$name.status ) & \
	done; wait; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; cat build/logs/signoff_$$name.log; \
	  [ "$$(cat build/logs/signoff_$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# each drawn filter core, its extraction and the extraction with the branch inductors
gds: $(GDS) build/gds/lo_buffer.gds

build/gds/%.gds: layout/ppf_core.py ip/%.spice
	$(PYTHON) layout/ppf_core.py ip/$*.spice $@

build/extracted/%.spice: build/gds/%.gds ip/%.spice signoff/%.toml
	$(SIGNOFF) extract signoff/$*.toml $*

build/netlists/%_lc.spice: build/gds/%.gds build/extracted/%.spice cauquad/interconnect.py
	$(PYTHON) -m cauquad.interconnect insert ip/$*.spice build/gds/$*.gds build/extracted/$*.spice $@

# the drawn buffer, its extraction, and that extraction with each MOS's fingers merged
build/gds/lo_buffer.gds: layout/lo_buffer.py ip/lo_buffer.spice
	$(PYTHON) layout/lo_buffer.py ip/lo_buffer.spice $@

build/extracted/lo_buffer.spice: build/gds/lo_buffer.gds ip/lo_buffer.spice signoff/lo_buffer.toml
	$(SIGNOFF) extract signoff/lo_buffer.toml lo_buffer -D merged=

build/netlists/lo_buffer.spice: build/extracted/lo_buffer.spice cauquad/extraction.py
	$(PYTHON) -m cauquad.extraction merge $< $@

netlists: $(INSERTED) build/netlists/lo_buffer.spice

# the extraction of each core is kept beside its inserted netlist
.PRECIOUS: build/gds/%.gds build/extracted/%.spice

# the pictures of the drawn cells in the reference manual, generated files that are committed
layout-png: $(GDS) build/gds/lo_buffer.gds
	@for cell in $(CORES) lo_buffer; do $(PYTHON) layout/plot.py $$cell || exit 1; done

# each branch's drawn inductance against its bound and the Cn sizes of the schematic
check-segments: $(GDS)
	@status=0; for core in $(CORES); do \
	  echo "== $$core"; $(PYTHON) -m cauquad.interconnect check ip/$$core.spice build/gds/$$core.gds || status=1; \
	done; exit $$status

# the three-stage variant's configuration, kept outside signoff/, at its six corners, outside CI
VARIANT3_BENCHES ?= quad quad60 kick model
variant3: netlists
	$(SIGNOFF) sim runs/cauquad3.toml $(VARIANT3_BENCHES) --corner tt,slow_cold,fast_hot,slow_hotpassives,slow_hot,fast_cold \
	  --samples 0 -j 4 --out build/variant3

# the three-stage variant on schematics against filter impedance, poles, buffer tail, follower
# sinks and tank shunts (runs/size3.py), outside CI
SIZE3_POINTS ?= 80,1,1,1 100,1,1,1 130,1,1,1 160,1,1,1 100,0.9,1,1 100,1.1,1,1 100,1,1,0.76 100,1,1.3,1 \
  100,1,1,1,1.15 100,1,1,1,1.3 100,1,1.3,1,1.3
size3:
	$(PYTHON) runs/size3.py $(SIZE3_POINTS)

# the product's tank against coil and shunt, swing at the corners and the 30 seeds at tt
# (runs/tank_sweep.py), outside CI
TANK_POINTS ?= 182,113 172,113 172,125 172,135 172,145 165,135
tank-sweep: netlists
	$(PYTHON) runs/tank_sweep.py $(TANK_POINTS)

# the tank's coil and shunt and the input stage's peaking coil and loads (COIL,SHUNT,MATERIAL,PEAK[,LOAD]),
# at the corners and slow_hot, with the 30 seeds at tt (runs/load_sweep.py), outside CI
LOAD_POINTS ?= 172,135,rppd,0 172,135,rsil,0 172,165,rppd,0 215,486,rsil,0 250,324,rsil,90,60 225,445,rsil,60 \
  225,445,rsil,30
load-sweep: netlists
	$(PYTHON) runs/load_sweep.py $(LOAD_POINTS)

# the tank with part of its loss in a resistor in series with the coil (COIL,SERIES,MATERIAL,SHUNT[,SHUNT_WIDTH]),
# at the corners and crossings, then the product's tank over the 30 seeds at tt and fast_hot
# (runs/series_sweep.py), outside CI
SERIES_POINTS ?= 225,0,rppd,445 225,16,rppd,0 225,16,rhigh,0 225,8,rppd,870 225,8,rppd,870,0.5 225,8,rhigh,870,0.5 \
  225,8,rppd,1300,0.5 225,8,rhigh,1300,0.5 225,12,rppd,1800,0.5 225,10,rhigh,1500,0.5 215,8,rppd,1300,0.5 \
  225,10,rppd,1300,0.5
SERIES_SEEDS ?= 225,10,rppd,1300,0.5
series-sweep: netlists
	$(PYTHON) runs/series_sweep.py $(SERIES_POINTS)
	$(PYTHON) runs/series_sweep.py --seeds $(SERIES_SEEDS)

# each net's capacitance in the drawn buffer's extraction, outside CI
buffer-capacitance: build/extracted/lo_buffer.spice
	$(PYTHON) -m cauquad.extraction capacitance $<

# quad at tt with the drawn buffer's extraction as Magic gives it, every MOS finger a device, and
# as merged, with the CPU of each, outside CI
fingers: netlists
	/usr/bin/time -f "every finger a device: %U s of CPU" $(SIGNOFF) sim $(CONFIG) quad --corner tt --samples 0 \
	  -D buffer=build/extracted/lo_buffer.spice --out build/fingers/apart
	/usr/bin/time -f "fingers merged: %U s of CPU" $(SIGNOFF) sim $(CONFIG) quad --corner tt --samples 0 --out build/fingers/merged

# 30 fixed-seed mismatch samples of quad60, outside CI
mismatch:
	$(SIGNOFF) sim $(CONFIG) quad60 --corner tt --samples 30 --out build/mismatch

# band-wide IRR yield of the model, 10,000 samples at each corner, against the 30 seeds of
# make mismatch; writes doc/yield.rst, outside CI
YIELD_CORNERS := tt,slow_cold,fast_hot,slow_hotpassives,slow_hot
yield: netlists
	$(SIGNOFF) sim runs/extra.toml yield --corner $(YIELD_CORNERS) --samples 0 -j 2 --out build/yield
	$(PYTHON) runs/yield_report.py

# the filter's poles and compensation frequencies swept by the model at each corner; writes
# doc/sweep.rst, outside CI
sweep: netlists
	$(SIGNOFF) sim runs/extra.toml sweep --corner $(YIELD_CORNERS) --samples 0 -j 2 --out build/sweep
	$(PYTHON) runs/sweep_report.py

# the buffers driven with the whole circuit's filter outputs, with and without their part at
# twice the lo frequency, which the model leaves out; outside CI
harmonic: netlists
	$(SIGNOFF) sim runs/extra.toml harmonic --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/harmonic

# quad and quad60 at lo levels of -7 and -3 dBm (lo_amp 0.2515 V is -5 dBm), outside CI
levels: netlists
	$(SIGNOFF) sim $(CONFIG) quad quad60 --corner tt,slow_cold,fast_hot --samples 0 \
	  --at lo_amp=0.1998,0.3166 --out build/levels

# the short benches at the corner crossings of runs/crossing_corners.toml, outside CI; the second
# command ends in an error because supply rejection misses at three crossings, so it runs last
CROSSINGS := slow_hotpassives,slow_hot,slow_hot_high,slow_hotpassives_cold,fast_coldpassives,fast_hot_low,slow_cold_high
crossings: netlists
	$(SIGNOFF) sim runs/ppf_core_crossings.toml core --corner $(CROSSINGS) --out build/crossings_core
	$(SIGNOFF) sim runs/crossings.toml quad quad60 psr kick s11 headroom --corner $(CROSSINGS) \
	  --samples 0 --out build/crossings

# power-up with the lo running, 1.5 us of simulated time on one thread, outside CI
ramp: netlists
	$(SIGNOFF) sim runs/extra.toml ramp --corner tt,slow_cold,fast_hot --out build/ramp

# power-up of the bias with the lo off, to 30 us, outside CI
ramp-bias: netlists
	$(SIGNOFF) sim runs/extra.toml ramp_bias --corner tt,slow_cold,fast_hot,slow_hotpassives,slow_hot --out build/ramp_bias

# least drain-source voltage of every sink and tail with the lo on, outside CI
headroom: netlists
	$(SIGNOFF) sim runs/extra.toml headroom --corner tt,slow_cold,fast_hot --out build/headroom

# thermal noise of a lone rsil and rppd in .noise against 4 k T R, outside CI
resistor-noise:
	$(SIGNOFF) sim runs/extra.toml resistor_noise --corner tt,slow_cold,fast_hot --out build/resistor_noise

# stage capacitors and compensation frequencies on the drawn core's parasitics, outside CI
FILTER_POINTS ?= 45.3,19.91,75,60 45.3,19.91,60.5,60.5 45.3,19.91,65,60 45.3,19.91,85,60 45.3,19.91,75,50 \
  45.3,19.91,75,70 43,19.91,75,60 45.3,19,75,60
sweep-filter: netlists
	$(PYTHON) runs/filter_sweep.py $(FILTER_POINTS)

# the lowest IRR with more L in the outer branches than the drawn paths give, outside CI
SEGMENT_POINTS ?= 3,6 6,12
segment-margin: netlists
	$(PYTHON) runs/segment_margin.py $(SEGMENT_POINTS)

# quad60's 30-seed spread split by device family, outside CI
FAMILIES ?=
split: netlists
	$(PYTHON) mismatch/split.py -j 2 $(FAMILIES)

# quad60's I/Q phase against 1 fF at the filter and buffer outputs, outside CI
sensitivity:
	$(PYTHON) mismatch/sensitivity.py

# lo_buffer alone over the 30 fixed seeds, outside CI
buffer-mismatch:
	$(SIGNOFF) sim mismatch/buffer.toml buffer --corner tt --samples 30 -j 2 --out build/buffer_mismatch

# the failing cases of the design review of the changed input stage, outside CI
review-input:
	$(PYTHON) tests/cases/review_lo_input/run.py

# each whole-circuit bench at its time step and window against half the step and longer windows,
# and psr against a 12 ns tone window, at every corner or at CONVERGENCE_CORNERS; writes
# build/convergence/report.md, outside CI
CONVERGENCE_CORNERS ?= tt,slow_cold,fast_hot,slow_hotpassives,slow_hot
convergence: netlists
	$(PYTHON) runs/convergence.py --corner $(CONVERGENCE_CORNERS)

# the datasheet's plots in doc/plots, committed; make mismatch and make yield must have run first
plots: netlists
	$(SIGNOFF) sim $(CONFIG) model --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/plots
	$(PYTHON) runs/plots.py

# fault_q_tail_half's Q buffer copy at full width, which must keep model_amplitude_error, in a patched copy of the project; outside CI
Q_COPY := build/q_copy
q-copy-full-width: netlists
	rm -rf $(Q_COPY) build/q_copy_full_width && mkdir -p $(Q_COPY)/build
	tar -c --exclude=./.git --exclude=./build --exclude=./spec . | tar -x -C $(Q_COPY)
	cp -a build/gds build/extracted build/netlists $(Q_COPY)/build/
	cd $(Q_COPY) && patch -p1 -s < tests/faults/q_tail_half.patch && $(MAKE) -s build/netlists/lo_buffer_q.spice Q_TAIL=1
	cd $(Q_COPY) && $(SIGNOFF) sim signoff/cauquad.toml model --corner $(YIELD_CORNERS) --samples 0 -j 2 \
	  --out ../q_copy_full_width

clean:
	rm -rf build spec
