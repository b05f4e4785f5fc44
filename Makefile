# DASL build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home

CELLS := cascode24 cascode77 bias_switch band_decode ptat_bias dual_band_load output_buffer mixer_input tandem_switch if_amplifier
NETLISTS := $(CELLS:%=build/netlist/%.spice)

SHELL := bash
.SHELLFLAGS := -o pipefail -c
BENCHES := sp24 sp77 noise24 noise77 idle decode large yield function startup p1db bias_loop model mixer77 mixer24 chain77 chain24 oxide oxide24 if_response

.PHONY: all netlists test pytest latchup-ties signoff cpu-table results datasheet-plots datasheet-tables clean layout layout-png crossings noise-record load-design

all: netlists

netlists: $(NETLISTS) build/netlist/dasl_unloaded.spice

# The whole IP without its shared load, for the load probe. Made from
# spice/dasl.spice, so that it can never drift from it.
build/netlist/dasl_unloaded.spice: spice/dasl.spice
	@mkdir -p $(@D)
	sed -e '/^\.include/d' -e '/^xload /d' -e '/^xl1 /d' -e '/^xl2 /d' \
	  -e 's/^\.subckt dasl \(.*\)$$/.subckt dasl_unloaded \1 load/' $< > $@
	@grep -q '^\.subckt dasl_unloaded .* load$$' $@ && ! grep -q '^x\(load\|l1\|l2\) ' $@ \
	  || { echo "$@ is not dasl without its load"; rm -f $@; exit 1; }

# xschem wants a .xschem folder in HOME, and keeps its undo buffer in memory
# so that parallel runs don't collide
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

test: netlists layout latchup-ties pytest model-test signoff

# The drawn core (cascode24, cascode77, bias_switch, output_buffer), one GDS each in build/gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

LAYOUT_GDS := build/gds/cascode24.gds build/gds/cascode77.gds build/gds/bias_switch.gds build/gds/output_buffer.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/dasl_core.tcl
	@mkdir -p build/gds
	@rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dasl_core.tcl > build/gds/magic.log 2>&1 || { tail -n 20 build/gds/magic.log; exit 1; }
	@for gds in $(LAYOUT_GDS); do test -s $$gds || { echo "no $$gds, see build/gds/magic.log"; exit 1; }; done

# LU.b of the kit's rules as it states it: every part of the N+Activ outside
# NWell within 20 um of a substrate tie (the kit's deck flags only a shape
# that lies wholly beyond 20 um)
latchup-ties: layout
	python3 tools/latchup_ties.py $(LAYOUT_GDS)

layout-png: layout
	$(PYTHON_EXE) tools/render_layout.py build/gds doc/img/dasl_core_layout.png

pytest:
	python3 -m pytest -q tests

# The whole sign-off of both configurations, the drawn core first, with
# their wall times
SIGNOFF_CONFIGS := dasl_core dasl

signoff: netlists layout
	@mkdir -p build
	@for config in $(SIGNOFF_CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run signoff/$$config.toml | tee build/signoff.$$config.log || exit 1; \
	  echo "signoff run $$config wall time: $$(( $$(date +%s) - start )) s"; \
	done

# CPU seconds of every bench run and planted fault of the last sign-off of
# both configurations, from the figure bench_cpu_s of each run
cpu-table:
	@mkdir -p build
	python3 tools/cpu_table.py $(SIGNOFF_CONFIGS:%=build/signoff/%) | tee build/cpu_table.md

# Every bench once at the typical corner, then the table of their figures,
# each with what its runs simulated: the drawn core from its extracted layout
RESULTS := $(BENCHES:%=build/results/%/spec/values.csv)

results: $(RESULTS)
	@python3 tools/results_table.py $(RESULTS) | tee build/results/table.md

build/results/%/spec/values.csv: netlists layout
	@rm -rf build/results/$*
	@mkdir -p build/results
	-signoff sim signoff/dasl.toml $* --corner tt --out build/results/$* > build/results/$*.log 2>&1
	@test -s $@ || { echo "$* gave no figures, see build/results/$*.log"; tail -n 5 build/results/$*.log; exit 1; }

# Crossing corners, outside CI: each block's shortest bench at the corners of
# benches/crossings/dasl_crossings.toml, then one table of their figures. A
# run that fails a row still leaves its figures, so the runs go on, and the
# table marks a run without figures as FAIL and exits with 1.
CROSSING_CONFIG := benches/crossings/dasl_crossings.toml
CROSSING_BENCHES := startup sp24 sp77 idle
CROSSING_CORNERS := ss_cold_hv ff_hot_lv slow_passives fast_passives
comma := ,
empty :=
space := $(empty) $(empty)

CROSSING_JOBS ?= 4

crossings: netlists layout
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo "$$bench $$corner"; done; done | \
	  xargs -P $(CROSSING_JOBS) -n 2 sh -c 'echo "crossings: $$0 at $$1"; \
	    signoff sim $(CROSSING_CONFIG) $$0 --corner $$1 --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1 || true'
	@python3 tools/crossings_table.py build/crossings --benches $(subst $(space),$(comma),$(CROSSING_BENCHES)) \
	  --corners $(subst $(space),$(comma),$(CROSSING_CORNERS)) | tee build/crossings/table.md

# The shared load from the load node probed at every corner on the extracted
# core. The values it prints go into cells/dual_band_load.sch and the coils
# xl1, xl2 of spice/dasl.spice by hand.
LOAD_CORNERS := tt ss_cold ss_hot ff_hot
LOAD_DESIGN_ARGS := --centre gain --q-loaded 5 --c1-ratio 5 --c2-added 5e-15

load-probe-%: netlists layout
	@rm -rf build/load/$* && mkdir -p build/load
	-signoff sim signoff/dasl.toml load_probe --corner $* --out build/load/$* > build/load/$*.log 2>&1
	@grep -q '^m77_c_ff = ' build/load/$*/spec/load_probe/$*/post.log || { echo "load probe at $* gave no figures, see build/load/$*.log"; exit 1; }

load-design: $(LOAD_CORNERS:%=load-probe-%)
	python3 tools/load_design.py $(foreach corner,$(LOAD_CORNERS),--corner $(corner)=build/load/$(corner)) \
	  $(LOAD_DESIGN_ARGS) | tee build/load/design.txt

# Noise of each device group near both band edges at ss_hot, from noise77
NOISE_RUN := build/records/noise77/spec/noise77/ss_hot_record_1.0

noise-record: netlists layout
	@rm -rf build/records/noise77
	@mkdir -p build/records
	-signoff sim signoff/dasl.toml noise77 --corner ss_hot --at record=1 --out build/records/noise77 | tee build/records/noise77.log
	python3 tools/noise_breakdown.py --netlist $(NOISE_RUN)/cells.spice \
	  77GHz=$(NOISE_RUN)/breakdown_77g.txt 81GHz=$(NOISE_RUN)/breakdown_81g.txt | tee build/records/noise_breakdown.md

# Datasheet plots: S-parameters and noise figure of a signoff run folder
# (or several, each holding spec/BENCH/CORNER), compression from the last
# p1db-sweep
SIGNOFF_RUN ?= build/signoff/dasl
P1DB_SWEEP_TABLE ?= build/p1db_sweep/table.csv

datasheet-plots:
	python3 tools/plot_datasheet.py $(SIGNOFF_RUN) --sweep $(P1DB_SWEEP_TABLE) --out doc/img

# The datasheet's tables of figures, model parameters and out-of-band gain
# from the last signoff run of both configurations; RUN_NAME names that run
# in their header
SIGNOFF_ROOT ?= build/signoff
RUN_NAME ?= the last signoff run in $(SIGNOFF_ROOT)

datasheet-tables:
	python3 tools/datasheet_table.py \
	  '$(SIGNOFF_ROOT)/dasl/spec/values.csv=extracted core and buffer, other cells schematic' \
	  '$(SIGNOFF_ROOT)/dasl_core/spec/values.csv=extracted layout of the drawn cells alone' \
	  --config signoff/dasl.toml --config signoff/dasl_core.toml --pending signoff/pending \
	  --run '$(RUN_NAME)' > build/datasheet_results.rst
	python3 tools/datasheet_table.py --model $(SIGNOFF_ROOT)/dasl --run '$(RUN_NAME)' > build/datasheet_model.rst
	python3 tools/datasheet_table.py --out-of-band $(SIGNOFF_ROOT)/dasl --run '$(RUN_NAME)' > build/datasheet_out_of_band.rst
	mv build/datasheet_results.rst doc/datasheet_results.rst
	mv build/datasheet_model.rst doc/datasheet_model.rst
	mv build/datasheet_out_of_band.rst doc/datasheet_out_of_band.rst

clean:
	rm -rf build

# Compression sweep at 79 GHz in 1 dB steps at every corner, outside CI
# (benches/p1db_sweep.sp shares its body with the p1db bench). The table
# marks a corner without an input P1dB and exits with 1.
P1DB_CONFIG := benches/p1db_sweep.toml
P1DB_CORNERS := tt ss_cold ss_hot ff_hot
P1DB_LEVELS := -40,-30:-10
P1DB_JOBS ?= 2

.PHONY: p1db-sweep touchstone

p1db-sweep: netlists layout
	@rm -rf build/p1db_sweep
	@mkdir -p build/p1db_sweep
	@for corner in $(P1DB_CORNERS); do echo $$corner; done | \
	  xargs -P $(P1DB_JOBS) -n 1 sh -c 'echo "p1db-sweep: $$0"; \
	    signoff sim $(P1DB_CONFIG) p1db_sweep --corner $$0 --out build/p1db_sweep/$$0 > build/p1db_sweep/$$0.log 2>&1 || true'
	python3 tools/p1db_table.py build/p1db_sweep --corners $(subst $(space),$(comma),$(P1DB_CORNERS)) \
	  --levels=$(P1DB_LEVELS)

# Touchstone files of both modes at every corner, from sp24 and sp77
TOUCHSTONE_CORNERS := tt ss_cold ss_hot ff_hot
TOUCHSTONE_JOBS ?= 4

touchstone: netlists layout
	@rm -rf build/touchstone
	@mkdir -p build/touchstone
	@for mode in 24 77; do for corner in $(TOUCHSTONE_CORNERS); do echo "$$mode $$corner"; done; done | \
	  xargs -P $(TOUCHSTONE_JOBS) -n 2 sh -c 'echo "touchstone: sp$$0 at $$1"; \
	    signoff sim signoff/dasl.toml sp$$0 --corner $$1 --out build/touchstone/sp$$0.$$1 > build/touchstone/sp$$0.$$1.log 2>&1; \
	    python3 tools/touchstone.py build/touchstone/sp$$0.$$1/spec/sp$$0/$$1 build/touchstone/dasl_$${0}mode_$$1.s3p \
	      --mode $$0 --corner $$1'

# Mixer records outside CI, at tt: conversion, match and LO leakage across
# both bands, the chain's compression sweep, the imbalanced LO (1 dB, 5
# degrees) and the noise estimate, then one table of their figures
# (build/mixer_records/table.md) and the datasheet's plot of conversion gain
MIXER_CONFIG := benches/mixer_sweeps.toml
MIXER_BAND77 := 77e9 78e9 79e9 80e9 81e9
MIXER_BAND24 := 24.0e9 24.1e9 24.25e9
MIXER_JOBS ?= 4

.PHONY: mixer-records

mixer-records: netlists layout
	@rm -rf build/mixer_records
	@mkdir -p build/mixer_records
	@{ for f in $(MIXER_BAND77); do echo "mixer_band77 f_rf=$$f"; done; \
	   for f in $(MIXER_BAND24); do echo "mixer_band24 f_rf=$$f"; done; \
	   for bench in chain_sweep mixer_imbalance77 mixer_imbalance24 mixer_noise77 mixer_noise24; do echo "$$bench -"; done; } | \
	  xargs -P $(MIXER_JOBS) -n 2 sh -c 'name=$$0; [ "$$1" = - ] || name=$$0.$${1#f_rf=}; echo "mixer-records: $$name"; \
	    if [ "$$1" = - ]; then at=""; else at="--at $$1"; fi; \
	    signoff sim $(MIXER_CONFIG) $$0 --corner tt $$at --out build/mixer_records/$$name > build/mixer_records/$$name.log 2>&1 || true'
	python3 tools/mixer_records.py build/mixer_records --plot doc/img/mixer_conversion.png | tee build/mixer_records/table.md

# Self-checking testbench of the SystemVerilog model, in Icarus
.PHONY: model-test

model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/dasl_tb.vvp model/dasl.sv model/dasl_tb.sv
	vvp -n build/model/dasl_tb.vvp | tee build/model/dasl_tb.log
