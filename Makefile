SIGNOFF ?= signoff
PYTHON ?= python3
BUILD := build
CONFIG := signoff/pamquad.toml

.PHONY: all deps seq sim test unit signoff clean

all: deps seq

# The bench figures and their tests need numpy and pytest.
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# The sequencer runs inside the ngspice benches through d_cosim.
seq: $(BUILD)/pamquad_seq.vvp

$(BUILD)/pamquad_seq.vvp: rtl/pamquad_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

sim: all
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 0

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

clean:
	rm -rf $(BUILD)
