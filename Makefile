# baltot: tables, sweeps, benches and sign-off
PYTHON ?= python3
CONFIG := signoff/baltot.toml
BENCHES := function startup modes linearity fullscale noise baseline matching power csa_loop tot_loop blh_loop pz
CORNERS := tt ss_hot ss_cold ff_cold
BENCH ?= function
CORNER ?= tt

.PHONY: all gmid sweep layout model sim psrr-plot test check clean

all: check

gmid:
	$(PYTHON) tools/gmid.py --out build/gmid

sweep:
	$(PYTHON) tools/tot_sweep.py

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/csa_core.py

model: build/model/baltot.osdi

build/model/baltot.osdi: model/baltot.va
	mkdir -p build/model
	openvaf $< -o $@

sim:
	@echo " $(BENCHES) " | grep -q " $(BENCH) " || { echo "make sim: unknown bench '$(BENCH)'; benches: $(BENCHES)"; exit 2; }
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "make sim: unknown corner '$(CORNER)'; corners: $(CORNERS)"; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# supply rejection of both ranges at tt, plotted into doc/psrr.png
psrr-plot:
	signoff sim $(CONFIG) psrr --corner tt --at range=0,1 --out build/psrr
	$(PYTHON) tools/plot_psrr.py --out doc/psrr.png --title "VDD to TOTOUT, tt, POL 0 (schematic channel, extracted CSA core)" \
	  coarse=build/psrr/spec/psrr/tt_range_0.0 fine=build/psrr/spec/psrr/tt_range_1.0

test:
	$(PYTHON) -m pytest -q tests

# signoff's verdict decides; OPEN means every miss is on signoff/pending
check: test layout model
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending: open items"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
