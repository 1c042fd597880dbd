# ==============================================================================
#  Makefile   lcvco builds, benches and sign-off
# ==============================================================================

SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCLSH    ?= tclsh

.PHONY: all test unit signoff varactor pending clean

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

clean:
	rm -rf build
