# ==============================================================================
#  Makefile   lcvco builds, benches and sign-off
# ==============================================================================

SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCLSH    ?= tclsh
MAGIC    ?= magic
MAGICRC  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all test gds layout unit signoff varactor span-step grid crossings results pending clean

# main job: whole circuit at typical
all: layout
	$(SIGNOFF) sim signoff/lcvco.toml start --corner tt
	$(SIGNOFF) sim signoff/lcvco.toml power --corner tt

test: layout unit signoff pending

# drawn core: GDS, then Magic's netlist and that netlist with its fingers
# merged, which needs the layout to match cells/
gds:
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/lcvco_core.tcl </dev/null

layout: gds
	$(SIGNOFF) extract -D merged= signoff/lcvco_core.toml lcvco_core
	$(TCLSH) scripts/merge_fingers.tcl build/extracted/lcvco_core.spice build/extracted/lcvco_core_merged.spice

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
	$(TCLSH) scripts/varactor_cv.tcl

# span bench at half its maximum time step, into runs/
span-step:
	$(TCLSH) scripts/span_step.tcl

# frequency runs over process, supply and temperature, into runs/
grid:
	$(TCLSH) scripts/grid.tcl

# each block's shortest bench at the crossings of the ranges, into runs/
crossings:
	$(TCLSH) scripts/crossings.tcl

# README results table from the last whole run; RUN names it
RUN ?= the last whole run
results:
	$(TCLSH) scripts/results_table.tcl build/signoff/lcvco "$(RUN)"

clean:
	rm -rf build
