# ==============================================================================
#  Makefile   lcvco builds, benches and sign-off
# ==============================================================================

SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCLSH    ?= tclsh

.PHONY: all test unit signoff varactor span-step grid crossings results pending clean

# main job: whole circuit at typical
all:
	$(SIGNOFF) sim signoff/lcvco.toml start --corner tt
	$(SIGNOFF) sim signoff/lcvco.toml power --corner tt

test: unit signoff pending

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
