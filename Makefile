# DASL build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home

CELLS := cascode24 cascode77 bias_switch band_decode ptat_bias dual_band_load output_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

SHELL := bash
.SHELLFLAGS := -o pipefail -c
BENCHES := sp24 sp77 noise24 noise77 idle large yield function startup p1db

.PHONY: all netlists test pytest signoff results datasheet-plots clean

all: netlists

netlists: $(NETLISTS)

# xschem wants a .xschem folder in HOME, and keeps its undo buffer in memory
# so that parallel runs don't collide
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

test: netlists pytest signoff

pytest:
	python3 -m pytest -q tests

# The whole sign-off, with its wall time
signoff: netlists
	@mkdir -p build
	@start=$$(date +%s); \
	signoff run signoff/dasl.toml | tee build/signoff.log; status=$$?; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; exit $$status

# Every bench once at the typical corner, then the table of their figures
RESULTS := $(BENCHES:%=build/results/%/spec/values.csv)

results: $(RESULTS)
	@python3 tools/results_table.py $(RESULTS) | tee build/results/table.md

build/results/%/spec/values.csv: netlists
	@rm -rf build/results/$*
	@mkdir -p build/results
	-signoff sim signoff/dasl.toml $* --corner tt --out build/results/$* > build/results/$*.log 2>&1
	@test -s $@ || { echo "$* gave no figures, see build/results/$*.log"; tail -n 5 build/results/$*.log; exit 1; }

# Datasheet plots from the last signoff run; the load arguments are those
# that cells/dual_band_load.sch names
LOAD_ARGS := --c-parasitic 125e-15 --c2-added 5e-15 --g-parasitic 0.87e-3 --c-lossy 43e-15 --r-lossy 19 --q-loaded 4.5 --c1-ratio 4

datasheet-plots:
	python3 tools/plot_datasheet.py build/signoff/dasl --out doc/img $(LOAD_ARGS)

clean:
	rm -rf build
