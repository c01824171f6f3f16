SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
BUILD := build
CONFIG := signoff/pamquad.toml
CORE := signoff/dbl80.toml
LAYOUT := $(BUILD)/gds/dbl80.gds

.PHONY: all deps seq gds layout-png sim test unit signoff clean

all: deps seq gds

# The bench figures and their tests need numpy and pytest, the datasheet matplotlib.
deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

# The sequencer runs inside the ngspice benches through d_cosim.
seq: $(BUILD)/pamquad_seq.vvp

$(BUILD)/pamquad_seq.vvp: rtl/pamquad_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

# The kit's PCells load from klayout.db, which PYTHON_EXE must provide.
gds: $(LAYOUT)

$(LAYOUT): layout/dbl80.py
	$(PYTHON_EXE) layout/dbl80.py $@

layout-png: $(LAYOUT)
	klayout -zz -r layout/png.py -rd gds=$(LAYOUT) -rd png=doc/dbl80_layout.png \
		-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

sim: all
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --samples 0

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CORE)

test: unit signoff

clean:
	rm -rf $(BUILD)
