# ==============================================================================
#  Makefile   lcvco builds, benches and sign-off
# ==============================================================================

SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCLSH    ?= tclsh
MAGIC    ?= magic
MAGICRC  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
OPENVAF  ?= openvaf

.PHONY: all test gds layout views macro-extraction model tester tester-transistor tester-rate amplitude-transistor plots unit signoff varactor span-step span-attempts window grid iref crossings amplitude-ramp results pending clean

# main job: whole circuit at typical, both benches side by side
all: layout model
	$(SIGNOFF) sim signoff/lcvco.toml start power --corner tt

test: layout model unit signoff pending

# Drawn blocks and the macro: GDS and LEF, then Magic's netlist of each.
# The core's and the macro's netlists are also written with their fingers
# merged, which needs the layout to match cells/.
MAGIC_RUN = $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC)

gds:
	$(MAGIC_RUN) layout/lcvco_core.tcl </dev/null
	$(MAGIC_RUN) layout/lcvco_tailsw.tcl </dev/null
	$(MAGIC_RUN) layout/sqbuf.tcl </dev/null
	$(MAGIC_RUN) layout/tspc_div2.tcl </dev/null
	$(MAGIC_RUN) layout/lcvco_pkdet.tcl </dev/null
	$(MAGIC_RUN) layout/lcvco_cmp.tcl </dev/null
	$(MAGIC_RUN) layout/lcvco.tcl </dev/null

layout: gds
	$(SIGNOFF) extract -D merged= signoff/lcvco_core.toml lcvco_core
	$(TCLSH) scripts/merge_fingers.tcl build/extracted/lcvco_core.spice build/extracted/lcvco_core_merged.spice
	$(SIGNOFF) extract signoff/lcvco_tailsw.toml lcvco_tailsw
	$(SIGNOFF) extract signoff/sqbuf.toml sqbuf
	$(SIGNOFF) extract signoff/tspc_div2.toml tspc_div2
	$(SIGNOFF) extract signoff/lcvco_pkdet.toml lcvco_pkdet
	$(SIGNOFF) extract signoff/lcvco_cmp.toml lcvco_cmp
	$(SIGNOFF) extract -D merged= signoff/lcvco_macro.toml lcvco
	$(TCLSH) scripts/merge_fingers.tcl build/extracted/lcvco.spice build/extracted/lcvco_merged.spice

# the macro's LEF as users take it, refreshed from the build
views: gds
	mkdir -p lef
	cp build/lef/lcvco.lef lef/lcvco.lef

# the macro's top nets against its leaves, into runs/
macro-extraction: layout
	$(TCLSH) records/macro_extraction.tcl

# behavioural model, compiled from source
model: build/models/lcvco.osdi

build/models/lcvco.osdi: models/lcvco.va
	mkdir -p build/models
	$(OPENVAF) models/lcvco.va -o $@

unit:
	$(TCLSH) tests/all.tcl

# every configuration, whole; OPEN and PASS exit 0
signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# swing-averaged varactor C-V at each process corner, into runs/
varactor:
	$(TCLSH) records/varactor_cv.tcl

# span bench at half its maximum time step, into runs/
span-step:
	$(TCLSH) records/span_step.tcl

# one tank run over the benches' frequency window and a longer one, at ten
# points of process, supply, temperature, code and VTUNE, into runs/
window: layout
	$(TCLSH) records/window.tcl

# span and steps at every extreme for sized variants of the bank and
# varactor, and the sizing limit fitted from them, into runs/
span-attempts: layout
	$(TCLSH) records/span_attempts.tcl

# frequency runs over process, supply and temperature, into runs/
grid:
	$(TCLSH) records/grid.tcl

# start bench at ss_cold and ff_hot with IREF 90, 100 and 110 uA, into runs/
iref:
	$(TCLSH) records/iref.tcl

# each block's shortest bench at the crossings of the ranges, into runs/
crossings:
	$(TCLSH) records/crossings.tcl

# the trim logic against the model as a tester runs it, at the five process
# corners two at a time, into runs/; the record is written from whatever the
# corners left, and either failing fails the target
TESTER_CORNERS := tt,ss_cold,ff_hot,sf,fs
tester: layout model
	@status=0; \
	$(SIGNOFF) sim records/records.toml tester --corner $(TESTER_CORNERS) -j 2 --out build/tester || status=1; \
	$(TCLSH) records/tester.tcl report build/tester || status=1; \
	exit $$status

# the same logic against the whole transistor circuit for a full search, and
# short runs of that deck under other bridge and step settings, into runs/
tester-transistor: layout
	$(SIGNOFF) sim records/records.toml tester_transistor --corner tt --out build/tester_transistor

tester-rate: layout
	$(SIGNOFF) sim records/records.toml tester_rate --corner tt --out build/tester_rate

# the amplitude loop on the model over -40 to 105 C and back, with the
# inductor's Q following copper, into runs/
amplitude-ramp: layout model
	$(SIGNOFF) sim records/records.toml amplitude_ramp --corner tt --out build/amplitude_ramp
	$(TCLSH) records/amplitude_ramp.tcl report build/amplitude_ramp

# the amplitude loop from code 5 against the whole transistor circuit at
# ss_cold with Q 16, into runs/
amplitude-transistor: layout
	$(SIGNOFF) sim records/records.toml amplitude_transistor --corner ss_cold --out build/amplitude_transistor

# datasheet plots from the last whole run and one start-up run, into doc/;
# needs matplotlib in build/venv
plots: model
	$(TCLSH) doc/tools/plot_data.tcl
	$(SIGNOFF) sim records/records.toml startup_wave --corner tt --out build/plots/startup
	build/venv/bin/python doc/tools/plots.py

# README results table from the last whole run; RUN names it
RUN ?= the last whole run
results:
	$(TCLSH) doc/tools/results_table.tcl build/signoff/lcvco "$(RUN)"

clean:
	rm -rf build
