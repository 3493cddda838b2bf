# baltot: tables, sweeps, benches and sign-off
PYTHON ?= python3
CONFIG := signoff/baltot.toml
BENCHES := function startup modes linearity fullscale noise baseline matching power csa_loop tot_loop blh_loop pz
CORNERS := tt ss_hot ss_cold ff_cold ff_hot_low ff_hot_high
BENCH ?= function
CORNER ?= tt

.PHONY: all gmid sweep layout model sim nodesets psrr-plot datasheet test check standin clean \
	records record-linearity record-pair record-train record-enc record-overload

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

# the .nodeset files under benches/nodesets, from transient power-ups at tt and ss_cold (run again
# after a change of the circuit; the benches fall back on a transient operating point where Newton
# fails from them)
nodesets: $(GDS)
	$(PYTHON) tools/nodesets.py

# supply rejection of both ranges at tt, plotted into doc/psrr.png
psrr-plot: $(GDS)
	signoff sim $(CONFIG) psrr --corner tt --at range=0,1 --out build/psrr
	$(PYTHON) tools/plot_psrr.py --out doc/psrr.png --title "VDD to TOTOUT, tt, POL 0 (schematic channel, extracted CSA core)" \
	  coarse=build/psrr/spec/psrr/tt_range_0.0 fine=build/psrr/spec/psrr/tt_range_1.0

# doc/datasheet.md and its plots from the last sign-off run, with the psrr run of psrr-plot, which
# no sign-off row runs, and the stand-ins of make standin; it starts no simulation
DATASHEET_RUNS ?= build/signoff/baltot build/psrr
DATASHEET_STANDINS ?= $(sort $(wildcard build/standin/*))

datasheet:
	$(PYTHON) tools/datasheet.py $(addprefix --run ,$(DATASHEET_RUNS)) $(addprefix --standin ,$(DATASHEET_STANDINS))

test:
	$(PYTHON) -m pytest -q tests

# Runs that ngspice 45 stops with the sign-off options, again with backward Euler (the 'tool:' rows
# of signoff/pending). Each is one run: bench, corner and the POL and RANGE setting that stopped;
# the model bench runs whole at its corner.
STANDIN := standin/baltot.toml
STANDIN_RUNS := standin-function-ffhothigh standin-startup-ffcold \
	standin-linearity-ffcold-coarse25 standin-linearity-ffcold-fine5-p0 standin-linearity-ffcold-fine5-p1 \
	standin-linearity-sscold-coarse25 standin-linearity-sscold-fine25 standin-linearity-sscold-fine5 \
	standin-linearity-tt-fine5-p0 standin-linearity-tt-fine5-p1 standin-model-tt standin-model-ffhotlow

# tot_inl is pending for its misses too, so a stand-in that misses 3% is printed and goes on; one
# whose run gives no INL fails
define linearity_standin
	-signoff sim $(STANDIN) linearity -j 1 $(1) --out build/standin/$(2)
	@grep -qs '^inl_pct = ' build/standin/$(2)/spec/linearity/*/post.log || { echo "stand-in $(2): the run gave no INL"; exit 1; }
endef

# model_agreement is pending for its misses too; a stand-in whose run gives no agreement fails.
# Gear of order two stands in for the model bench (standin/baltot_gear2.toml).
STANDIN_GEAR2 := standin/baltot_gear2.toml

define model_standin
	-signoff sim $(2) model -j 1 --corner $(1) --out build/standin/model_$(1)
	@grep -qs '^tot_gain_error_pct = ' build/standin/model_$(1)/spec/model/*/command.log || { echo "stand-in model_$(1): the run gave no agreement"; exit 1; }
endef

# the function row wants exactly three pulses, the startup row two
standin-function-ffhothigh: $(GDS)
	signoff sim $(STANDIN) function -j 1 --corner ff_hot_high --at polarity=1 --at range=0 --out build/standin/function_ffhothigh
	@grep -qs '^pulses = 3$$' build/standin/function_ffhothigh/spec/function/*/post.log || { echo "stand-in function_ffhothigh: not 3 pulses"; exit 1; }

standin-startup-ffcold: $(GDS)
	signoff sim $(STANDIN) startup -j 1 --corner ff_cold --at polarity=1 --at range=0 --out build/standin/startup_ffcold
	@grep -qs '^pulses = 2$$' build/standin/startup_ffcold/spec/startup/*/post.log || { echo "stand-in startup_ffcold: not 2 pulses"; exit 1; }

standin-linearity-ffcold-coarse25: $(GDS)
	$(call linearity_standin,--corner ff_cold --at polarity=0 --at range=0 --at tauc=25e-9,linearity_ffcold_coarse25)

standin-linearity-ffcold-fine5-p0: $(GDS)
	$(call linearity_standin,--corner ff_cold --at polarity=0 --at range=1 --at tauc=5e-9,linearity_ffcold_fine5_p0)

standin-linearity-ffcold-fine5-p1: $(GDS)
	$(call linearity_standin,--corner ff_cold --at polarity=1 --at range=1 --at tauc=5e-9,linearity_ffcold_fine5_p1)

standin-linearity-sscold-coarse25: $(GDS)
	$(call linearity_standin,--corner ss_cold --at polarity=0 --at range=0 --at tauc=25e-9,linearity_sscold_coarse25)

standin-linearity-sscold-fine25: $(GDS)
	$(call linearity_standin,--corner ss_cold --at polarity=0 --at range=1 --at tauc=25e-9,linearity_sscold_fine25)

standin-linearity-sscold-fine5: $(GDS)
	$(call linearity_standin,--corner ss_cold --at polarity=1 --at range=1 --at tauc=5e-9,linearity_sscold_fine5)

standin-linearity-tt-fine5-p0: $(GDS)
	$(call linearity_standin,--corner tt --at polarity=0 --at range=1 --at tauc=5e-9,linearity_tt_fine5_p0)

standin-linearity-tt-fine5-p1: $(GDS)
	$(call linearity_standin,--corner tt --at polarity=1 --at range=1 --at tauc=5e-9,linearity_tt_fine5_p1)

standin-model-tt: $(GDS)
	$(call model_standin,tt,$(STANDIN_GEAR2))

standin-model-ffhotlow: $(GDS)
	$(call model_standin,ff_hot_low,$(STANDIN_GEAR2))

standin: $(STANDIN_RUNS)

# one whole signoff run of each configuration
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(SIGNOFF_CONFIGS))

signoff-%: $(GDS)
	signoff run signoff/$*.toml

# The configurations' sign-offs and the stand-ins run side by side, each printed whole when it
# ends. The csa_core run and the stand-ins write only their own folders and end long before the
# channel's planted faults (at the end of its run) copy the project, so nothing moves under that
# copy.
# signoff's verdict decides; OPEN means every miss is on signoff/pending.
check: test layout model
	@status=0; \
	$(MAKE) --no-print-directory -k -j -O $(SIGNOFF_RUNS) $(STANDIN_RUNS) || status=1; \
	echo "== signoff/pending: open items"; cat signoff/pending; \
	exit $$status

# Long records at tt, outside CI (doc/records.rst). The model records read the parameters of one
# model bench run; the transistor runs come from records/baltot.toml and are kept once made, so
# delete their folders under build/records to run them again.
RECORDS_OUT := build/records
PARAMS := $(RECORDS_OUT)/params/spec/model/tt/model_parameters.txt
RECORD := $(PYTHON) tools/records.py
RECORD_SIM := signoff sim records/baltot.toml
ENC_CDET := 1e-12,2e-12,5e-12,10e-12,15e-12,20e-12,25e-12,30e-12

$(PARAMS): model/baltot.va tools/model_bench.py | $(GDS)
	signoff sim $(CONFIG) model --corner tt -j 1 --out $(RECORDS_OUT)/params
	test -s $@

records: record-linearity record-pair record-train record-enc record-overload

record-linearity: $(PARAMS)
	$(RECORD) linearity --params $(PARAMS) --out $(RECORDS_OUT)/linearity --plot doc/records_linearity.png

$(RECORDS_OUT)/pair_tr/spec/pair: records/pair.spice | $(GDS)
	$(RECORD_SIM) pair --corner tt --at polarity=0 --at range=0 -j 1 --out $(RECORDS_OUT)/pair_tr

record-pair: $(PARAMS) $(RECORDS_OUT)/pair_tr/spec/pair
	$(RECORD) pair --params $(PARAMS) --transistors $(RECORDS_OUT)/pair_tr --out $(RECORDS_OUT)/pair --plot doc/records_pair.png

record-train: $(PARAMS)
	$(RECORD) train --params $(PARAMS) --out $(RECORDS_OUT)/train --plot doc/records_train.png

# one POL and RANGE setting at a time, two ngspice runs at once
record-enc: | $(GDS)
	@for setting in 0,0 0,1 1,0 1,1; do \
	  pol=$${setting%,*}; rng=$${setting#*,}; folder=$(RECORDS_OUT)/enc/pol$${pol}_range$${rng}; \
	  test -d $$folder/spec/noise || $(RECORD_SIM) noise --corner tt --at polarity=$$pol --at range=$$rng \
	    --at cdet=$(ENC_CDET) -j 2 --out $$folder; \
	done
	$(RECORD) enc --runs $(RECORDS_OUT)/enc --out $(RECORDS_OUT)/enc_record --plot doc/records_enc.png

$(RECORDS_OUT)/overload_tr/spec/overload: records/overload.spice | $(GDS)
	$(RECORD_SIM) overload --corner tt --at polarity=0 --at range=0 -j 1 --out $(RECORDS_OUT)/overload_tr

record-overload: $(PARAMS) $(RECORDS_OUT)/overload_tr/spec/overload
	$(RECORD) overload --params $(PARAMS) --transistors $(RECORDS_OUT)/overload_tr --out $(RECORDS_OUT)/overload --plot doc/records_overload.png

clean:
	rm -rf build
