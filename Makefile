SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all eye test pytest signoff bench lanes crossings layout plots cosim datasheet-plots model-mismatch

all: lanes layout cosim

# PRBS7 lane sources of the eye bench, and the receiver benches' serial PRBS7
lanes: benches/prbs_lanes.inc benches/rx_prbs.inc

benches/prbs_lanes.inc: benches/gen_prbs_lanes.py dentx/prbs.py
	$(PYTHON) benches/gen_prbs_lanes.py

benches/rx_prbs.inc: benches/gen_rx_prbs.py dentx/prbs.py
	$(PYTHON) benches/gen_rx_prbs.py

# sequencer compiled for the whole-circuit bench (d_cosim)
cosim: build/cosim/seq_cosim.vvp

build/cosim/seq_cosim.vvp: rtl/prbs7.sv rtl/dentx_seq.sv benches/seq_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# whole transmitter at one corner, PRBS7 eye figures
eye: lanes layout
	signoff sim signoff/dentx.toml eye --corner $(CORNER)

# one bench at one corner: make bench BENCH=edge CORNER=ss_hot (the receiver's: CONFIG=signoff/dentx_rx.toml)
CONFIG ?= signoff/dentx.toml
bench: lanes layout cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# drawn blocks: hbridge, tail, clamp, bias and ptat to build/gds
layout:
	$(PYTHON) layout/core.py

# layout pictures for the datasheet, from the drawn blocks
plots: layout
	$(PYTHON) layout/png.py

# eye and VOD-against-code plots of the datasheet, from the last `signoff run signoff/dentx.toml`,
# and the link's waveforms from the last `signoff run signoff/dentx_rx.toml`
datasheet-plots:
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/plots.py --receiver

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: lanes layout cosim
	@status=0; for config in $(CONFIGS); do \
		TIMEFORMAT="time of $$config: %R s wall, %U s user, %S s system"; \
		time signoff run $$config || status=1; \
	done; exit $$status

# each block's shortest bench at the crossings, outside CI; writes doc/crossings.md
# PART=receiver or PART=transmitter runs one part and keeps the other's section of the report.
PART ?= all
crossings: lanes layout
	$(PYTHON) benches/crossings.py --output doc/crossings.md --part $(PART)

# model bench at every corner with 1,000 mismatch draws each, outside CI; writes doc/model_mismatch.md
# signoff sim's status follows the rows, so it is ignored; a corner whose bench failed has no record and fails the report.
model-mismatch: layout
	rm -rf build/model_mismatch
	corners="$$($(PYTHON) benches/model.py --corners)" && for corner in $$corners; do \
		MODEL_MISMATCH_DIR=$(CURDIR)/build/model_mismatch signoff sim signoff/dentx.toml model --corner $$corner || true; \
	done
	$(PYTHON) benches/model.py --report build/model_mismatch --output doc/model_mismatch.md
