SIGNOFF ?= signoff
PYTHON ?= python3
BUILD := build
CONFIG := signoff/pamquad.toml

.PHONY: all seq sim test unit signoff clean

all: seq

# The sequencer runs inside the ngspice benches through d_cosim.
seq: $(BUILD)/pamquad_seq.vvp

$(BUILD)/pamquad_seq.vvp: rtl/pamquad_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

sim: all
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

clean:
	rm -rf $(BUILD)
