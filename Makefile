SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= python3
BUILD := build
CONFIG := signoff/pamquad.toml
CORE := signoff/dbl80.toml
LAYOUT := $(BUILD)/gds/dbl80.gds
FLOW := $(BUILD)/flow
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: all deps seq flow gds layout-png plots sim test unit signoff yield crossings clean

all: deps seq flow gds

# The bench figures and their tests need numpy and pytest, the datasheet matplotlib.
deps:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

# The sequencer runs inside the ngspice benches through d_cosim.
seq: $(BUILD)/pamquad_seq.vvp

$(BUILD)/pamquad_seq.vvp: rtl/pamquad_seq.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

# The routed sequencer as a SPICE subcircuit of kit cells, for the power-down bench.
flow: $(FLOW)/pamquad_seq.sp

$(FLOW)/pamquad_seq_pg.v: rtl/pamquad_seq.sv flow/run.sh flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl) flow/reports.py
	bash flow/run.sh $(FLOW)

$(FLOW)/pamquad_seq.sp: $(FLOW)/pamquad_seq_pg.v flow/netlist.py
	$(PYTHON) flow/netlist.py stubs $(KIT_SPICE) $(FLOW)/kit_cells.v
	yosys -q -l $(FLOW)/spice.log -p "read_verilog -lib $(FLOW)/kit_cells.v; read_verilog $<; \
		hierarchy -check -top pamquad_seq; setattr -mod -unset top pamquad_seq; write_spice $@.new"
	$(PYTHON) flow/netlist.py check $@.new $< $(KIT_SPICE)
	mv $@.new $@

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

# The core's configuration starts first and runs beside the routed sequencer's flow and then the
# chain's configuration, so its DRC, LVS and doubler runs fill cores that would wait. Its report
# follows the chain's. If the flow fails or make is interrupted, the core's run is frozen and its
# process tree killed, so that none of its simulations outlives the recipe. signoff starts every
# tool in a session of its own and holds SIGTERM until its tools end, so neither a signal to it nor
# one to its process group reaches them.
signoff: deps seq gds
	@$(SIGNOFF) run $(CORE) > $(BUILD)/signoff-core.log 2>&1 & core=$$!; \
	tree() { for child in $$(ps -o pid= --ppid $$1); do tree $$child; done; kill -KILL $$1 2>/dev/null; }; \
	stop() { kill -STOP $$core 2>/dev/null; tree $$core; wait $$core; }; \
	trap 'stop; exit 130' INT TERM HUP; \
	if $(MAKE) --no-print-directory flow; then $(SIGNOFF) run $(CONFIG); chain=$$?; \
	else chain=$$?; echo "flow failed, stopping the core's sign-off" >&2; stop; fi; \
	wait $$core; status=$$?; cat $(BUILD)/signoff-core.log; \
	test $$chain -eq 0 && test $$status -eq 0

# Datasheet curves and tables from a sign-off run's folder (SIGNOFF_BUILD), with a power-down
# sweep over temperature made here. RUN names the run in every figure.
SIGNOFF_BUILD ?= $(BUILD)
RUN ?= signoff run at $(shell git rev-parse --short HEAD)
SWEEP := $(BUILD)/signoff/pamquad.sim.pdown/spec

plots: all layout-png
	$(SIGNOFF) sim $(CONFIG) pdown --corner tt,fast_hot --at temp=-40,27,85,125
	$(PYTHON) doc/datasheet.py $(SIGNOFF_BUILD) $(SWEEP) "$(RUN)"

# The chain over the 16 fixed seeds, outside CI for its time: slow and hot at 81 GHz for the output,
# fast and cold at 76 GHz for the peak VCE.
YIELD := $(BUILD)/yield

yield: all
	$(SIGNOFF) sim $(CONFIG) chain --corner slow_hot --at fin=20.25e9 --at iref=100e-6 --samples 16 --out $(YIELD)/slow_hot
	$(SIGNOFF) sim $(CONFIG) chain --corner fast_cold --at fin=19.0e9 --at iref=100e-6 --samples 16 --out $(YIELD)/fast_cold
	$(PYTHON) benches/yield.py $(YIELD)/slow_hot/spec/chain --samples 16
	$(PYTHON) benches/yield.py $(YIELD)/fast_cold/spec/chain --samples 16

# Each block's shortest bench at every case of doc/crossings.toml, outside CI for its time. The
# chain runs at 78.5 GHz and 100 uA of reference. Every bench runs even if one misses a row, and the
# target fails if any did.
CROSSINGS := doc/crossings.toml
CASES := $(shell sed -n 's/^name = "\(.*\)"/\1/p' $(CROSSINGS) | paste -sd, -)

crossings: all
	@status=0; \
	$(SIGNOFF) sim $(CROSSINGS) chain --corner $(CASES) --samples 0 --at fin=19.625e9 --at iref=100e-6 --out $(BUILD)/crossings/chain || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) wake --corner $(CASES) --samples 0 --out $(BUILD)/crossings/wake || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) powerup --corner $(CASES) --out $(BUILD)/crossings/powerup || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) stab --corner $(CASES) --out $(BUILD)/crossings/stab || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) pa_cm --corner $(CASES) --out $(BUILD)/crossings/pa_cm || status=1; \
	exit $$status

test: unit signoff

clean:
	rm -rf $(BUILD)
