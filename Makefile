# UHF RFID power front end
CONFIG := signoff/frontend.toml
BENCH ?= carrier
CORNER ?= tt

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS_DRAWN := bridge pinclamp railclamp limiter_divider limiter_shunt limiter bias por frontend

.PHONY: all test carrier sim signoff pending layout picture extract crossings plots model sweeps holdup losses clean

all: test

# efficiency and stress measurements
test:
	python3 -m pytest -q tests

# the main job: carrier onset at 4.5 Vpp, typical corner, on the extracted core
carrier: extract
	signoff sim $(CONFIG) carrier --corner tt

# one bench at one corner, for example make sim BENCH=por CORNER=ss_cold
sim: extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every drawn cell into build/gds, or CELLS="bridge pinclamp"
# The PDK's PCell library writes its preprocessed modules under fixed names in the temporary
# folder, so two builds at once (signoff builds faults side by side) get a private one each.
layout:
	folder=$$(mktemp -d) && KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$folder klayout -zz -r layout/build.py; \
	status=$$?; rm -rf $$folder; exit $$status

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
	for bench in bridge_supply pinclamp_forward clamp knee por dip bias; do \
	  signoff sim $(CROSSINGS) $$bench --corner $$corners --out build/crossings/$$bench || status=1; \
	done; exit $$status

# the datasheet's plots into doc/plots from a build folder, for example
# make plots BUILD=../clean/build PLOTS="startup reset"
BUILD ?= build
PLOTS ?= startup reset supply efficiency
plots:
	python3 -m frontend.plots $(BUILD) --only $(PLOTS)

# the envelope model, compiled (the model testbench compiles its own copy in its run folder)
model:
	mkdir -p build/model
	openvaf model/frontend.va -o build/model/frontend.osdi

# The model fitted and compared with the transistors at the four corners and at each process's
# other temperature end, then swept from 1.5 to 6 Vpp. build/model/sweeps.csv records every
# corner, failures too.
SWEEP_CORNERS := tt,ss_cold,ff_hot,sf_hot,x_tt_cold,x_tt_hot,x_ss_hot,x_ff_cold,x_sf_cold
sweeps: extract model
	status=0; \
	signoff sim $(CROSSINGS) model --corner $(SWEEP_CORNERS) --out build/sweeps || status=1; \
	python3 -m frontend.sweeps collect build/sweeps || status=1; \
	exit $$status

# the fitted model of each corner of make sweeps through a carrier gap and reader pulses
holdup:
	python3 -m frontend.sweeps holdup build/sweeps

# where the port power goes at 4.5 Vpp, on the schematic at tt and ss_cold, outside CI, kept in build/losses
losses:
	signoff sim signoff/losses/losses.toml losses --corner tt,ss_cold --schematic -j 2 --out build/losses

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
