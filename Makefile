# baltot: tables, sweeps, benches and sign-off
PYTHON ?= python3
CONFIG := signoff/baltot.toml
BENCHES := function startup modes linearity fullscale noise baseline matching power csa_loop tot_loop blh_loop pz
CORNERS := tt ss_hot ss_cold ff_cold
BENCH ?= function
CORNER ?= tt

.PHONY: all gmid sweep layout model sim psrr-plot datasheet test check standin standin-crossings clean

all: check

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

sweep:
	$(PYTHON) tools/tot_sweep.py

# the channel runs on the extracted CSA core, so its GDS comes first; layout always redraws it
GDS := build/gds/csa_core.gds
DRAW := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/csa_core.py

layout:
	$(DRAW)

$(GDS): layout/csa_core.py
	$(DRAW)

model: build/model/baltot.osdi

build/model/baltot.osdi: model/baltot.va
	mkdir -p build/model
	openvaf $< -o $@

sim: $(GDS)
	@echo " $(BENCHES) " | grep -q " $(BENCH) " || { echo "make sim: unknown bench '$(BENCH)'; benches: $(BENCHES)"; exit 2; }
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "make sim: unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# supply rejection of both ranges at tt, plotted into doc/psrr.png
psrr-plot: $(GDS)
	signoff sim $(CONFIG) psrr --corner tt --at range=0,1 --out build/psrr
	$(PYTHON) tools/plot_psrr.py --out doc/psrr.png --title "VDD to TOTOUT, tt, POL 0 (schematic channel, extracted CSA core)" \
	  coarse=build/psrr/spec/psrr/tt_range_0.0 fine=build/psrr/spec/psrr/tt_range_1.0

# doc/datasheet.md and its plots from the last sign-off run, with the psrr run of psrr-plot, which
# no sign-off row runs; it starts no simulation
DATASHEET_RUNS ?= build/signoff/baltot build/psrr

datasheet:
	$(PYTHON) tools/datasheet.py $(addprefix --run ,$(DATASHEET_RUNS))

test:
	$(PYTHON) -m pytest -q tests

# Runs that ngspice 45 stops with the sign-off options, again with backward Euler (the 'tool:' rows
# of signoff/pending). Each is one run: bench, corner and the POL and RANGE setting that stopped.
STANDIN := standin/baltot.toml
STANDIN_RUNS := standin-startup standin-modes standin-baseline

standin-startup: $(GDS)
	signoff sim $(STANDIN) startup --corner tt --at polarity=1 --at range=0 -j 1 --out build/standin/startup

standin-modes: $(GDS)
	signoff sim $(STANDIN) modes --corner tt --at polarity=0 --at range=1 -j 1 --out build/standin/modes

standin-baseline: $(GDS)
	signoff sim $(STANDIN) baseline --corner ss_cold --at polarity=1 --at range=1 -j 1 --out build/standin/baseline

standin: $(STANDIN_RUNS)

# the crossing run that stops, outside CI like the other crossings
standin-crossings: $(GDS)
	signoff sim crossings/standin.toml function --corner fs --at polarity=1 --at range=0 -j 1 --out build/standin/crossings

# one whole signoff run of each configuration
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(SIGNOFF_CONFIGS))

signoff-%: $(GDS)
	signoff run signoff/$*.toml

# The channel's sign-off and the stand-ins run side by side, each printed whole when it ends, and
# the other configurations after them. The stand-ins write only their own folders, so nothing moves
# under the copy of the project that a planted fault takes.
# signoff's verdict decides; OPEN means every miss is on signoff/pending.
check: test layout model
	@status=0; \
	$(MAKE) --no-print-directory -k -j -O signoff-baltot $(STANDIN_RUNS) || status=1; \
	$(MAKE) --no-print-directory -k $(filter-out signoff-baltot,$(SIGNOFF_RUNS)) || status=1; \
	echo "== signoff/pending: open items"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
