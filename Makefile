CONFIG := signoff/ammdiodethermal.toml
BENCH ?= sweep
CORNER ?= tt
PYTHON ?= python3

.PHONY: all convert test sim signoff views clean

all: convert

include mk/logic.mk
include mk/layout.mk

views: cosim gates layout

# seven-point conversion at the typical corner
convert: cosim layout
	signoff sim $(CONFIG) sweep --corner tt --samples 0

test: views
	$(PYTHON) -m pytest -q tests

# one bench at one corner: make sim BENCH=noise CORNER=ff_hot
sim: views
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: views
	signoff run $(CONFIG)

clean:
	rm -rf build
