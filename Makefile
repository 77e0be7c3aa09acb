# Ramflat: simulation, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff

# whole circuit at typical: VREF and PGOOD
sim:
	signoff sim signoff/ramflat.toml function --corner tt --samples 0

test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# crossing corners, run once outside CI; rewrites doc/crossings.rst
.PHONY: crossings
crossings:
	tclsh crossings/run.tcl
