CONFIG := signoff/ammdiodethermal.toml
BENCH ?= sweep
CORNER ?= tt
PYTHON ?= python3
# conversions side by side in make's own sweep; signoff runs one at a time
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 7 ? n : 7 )))
SWEEP_LOG := build/signoff/ammdiodethermal.sim.sweep/spec/sweep/tt/command.log
MODEL_LOG := build/signoff/ammdiodethermal.sim.model/spec/model/tt/command.log

.PHONY: all convert test sim signoff views crossings plots clean model host-constants

all: convert

include mk/logic.mk
include mk/layout.mk
include mk/flow.mk

views: cosim gates layout

# seven-point conversion at the typical corner
convert: cosim layout
	mkdir -p build
	CONVERSION_JOBS=$(JOBS) signoff sim $(CONFIG) sweep --corner tt --samples 0 > build/convert.log 2>&1 \
	  || { tail -20 build/convert.log; exit 1; }
	@$(PYTHON) benches/table.py $(SWEEP_LOG)

# the model bench at the typical corner, with its seven transistor conversions
model: cosim layout
	signoff sim $(CONFIG) model --corner tt --samples 0

# host constants in model/host.py and benches/share.sp from the model at tt
host-constants: cosim layout
	mkdir -p build
	signoff sim $(CONFIG) model --corner tt --samples 0 > build/model.log 2>&1 \
	  || { tail -20 build/model.log; exit 1; }
	$(PYTHON) -m model.fit_host $(MODEL_LOG)

test: views
	$(PYTHON) -m pytest -q tests

# one bench at one corner: make sim BENCH=noise CORNER=ff_hot
sim: views
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: views
	signoff run $(CONFIG)

# datasheet curves from the last whole sign-off run
plots:
	$(PYTHON) doc/plots.py --spec build/signoff/ammdiodethermal/spec

clean:
	rm -rf build

# CROSSINGS
# The block benches once at the crossings of the specification's ranges, outside CI.
CROSSINGS := signoff/crossings/ammdiodethermal_crossings.toml
CROSSING_CORNERS := ss_hot ff_hot_low ff_cold ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES := core share comparator header hold

crossings: views
	mkdir -p build
	rm -f build/crossings.log
	status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 >> build/crossings.log 2>&1 || status=1; \
	  done; \
	done; \
	grep -E '^(row|[a-z_]+ [a-z_]+:)' build/crossings.log; exit $$status
