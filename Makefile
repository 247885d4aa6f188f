# UHF RFID power front end
CONFIG := signoff/frontend.toml
BENCH ?= carrier
CORNER ?= tt

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS_DRAWN := bridge pinclamp railclamp limiter_divider limiter_shunt limiter bias por frontend

.PHONY: all test carrier sim signoff pending layout picture extract crossings losses clean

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

# the core's picture in doc/
picture: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/picture.py

# extracted netlists with parallel fingers merged, which the configurations simulate
extract: layout
	signoff extract $(CONFIG) -D extracted= $(CELLS_DRAWN)
	mkdir -p build/merged
	for cell in $(CELLS_DRAWN); do \
	  python3 -m frontend.merge build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# each block's shortest testbench at the crossings of the specification's ranges, outside CI
CROSSINGS := signoff/crossings/crossings.toml
crossings:
	corners=$$(sed -n 's/^name = "\(x_[^"]*\)"/\1/p' $(CROSSINGS) | paste -sd,); status=0; \
	for bench in bridge_supply pinclamp_forward clamp knee por bias; do \
	  signoff sim $(CROSSINGS) $$bench --corner $$corners --out build/crossings/$$bench || status=1; \
	done; exit $$status

# where the port power goes at 4.5 Vpp, on the schematic at tt and ss_cold, outside CI, kept in build/losses
losses:
	signoff sim signoff/losses/losses.toml losses --corner tt,ss_cold --schematic -j 2 --out build/losses

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
