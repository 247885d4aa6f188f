# UHF RFID power front end
CONFIG := signoff/frontend.toml
BENCH ?= carrier
CORNER ?= tt

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all test carrier sim signoff pending layout clean

all: test

# efficiency and stress measurements
test:
	python3 -m pytest -q tests

# the main job: carrier onset at 4.5 Vpp, typical corner
carrier:
	signoff sim $(CONFIG) carrier --corner tt

# one bench at one corner, for example make sim BENCH=por CORNER=ss_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every drawn cell into build/gds, or CELLS="bridge pinclamp"
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/build.py

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
