SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/pamquad.toml

.PHONY: all sim test unit signoff clean

all:

sim: all
	$(SIGNOFF) sim $(CONFIG) chain --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
