# Ramflat: simulation, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff

# whole circuit at typical: VREF and PGOOD
sim: layout cosim
	signoff sim signoff/ramflat.toml function --corner tt --samples 0

test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

# Every configuration runs, and the target fails at the end if any failed. The whole
# circuit takes WHOLE_JOBS ngspice processes and the blocks share the rest, one each,
# so no more than NGSPICE_LIMIT run at once; the two search blocks, the slowest, go first.
NGSPICE_LIMIT ?= 8
WHOLE_JOBS ?= 6
WHOLE := signoff/ramflat.toml
SEARCH_CONFIGS := $(filter signoff/trim_comparator.toml signoff/search_gate.toml,$(CONFIGS))
BLOCK_CONFIGS := $(SEARCH_CONFIGS) $(filter-out $(WHOLE) $(SEARCH_CONFIGS),$(CONFIGS))
CI_LOGS := build/ci

signoff: layout cosim
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@rm -rf $(CI_LOGS) && mkdir -p $(CI_LOGS)
	@( start=$$(date +%s); \
	  signoff run $(WHOLE) -j $(WHOLE_JOBS) > $(CI_LOGS)/ramflat.log 2>&1 || touch $(CI_LOGS)/ramflat.failed; \
	  echo "whole circuit: $$(( $$(date +%s) - start )) s" > $(CI_LOGS)/ramflat.time ) & \
	printf '%s\n' $(BLOCK_CONFIGS) | xargs -P $$(( $(NGSPICE_LIMIT) - $(WHOLE_JOBS) )) -I{} sh -c \
	  'name=$$(basename {} .toml); signoff run {} -j 1 > $(CI_LOGS)/$$name.log 2>&1 || touch $(CI_LOGS)/$$name.failed'; \
	wait; \
	for log in $(CI_LOGS)/*.log; do echo "== $$log"; cat $$log; done; \
	cat $(CI_LOGS)/ramflat.time; \
	if ls $(CI_LOGS)/*.failed > /dev/null 2>&1; then \
	  echo "configurations that failed: $$(cd $(CI_LOGS) && ls *.failed | sed 's/\.failed//' | tr '\n' ' ')"; exit 1; \
	fi

# trim_search for the search bench, run in ngspice through d_cosim
COSIM_VVP := build/logic/trim_search_cosim.vvp

.PHONY: cosim
cosim: $(COSIM_VVP)

$(COSIM_VVP): rtl/trim_search.sv benches/trim_search_cosim.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ benches/trim_search_cosim.sv rtl/trim_search.sv

# crossing corners, run once outside CI; rewrites doc/crossings.rst
.PHONY: crossings
crossings:
	tclsh crossings/run.tcl

# block layouts from the kit's generators, one Magic script a block, and their picture
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
BLOCKS := $(basename $(notdir $(filter-out layout/draw.tcl,$(wildcard layout/*.tcl))))
GDS := $(patsubst %,build/layout/%.gds,$(BLOCKS))

.PHONY: layout layout-png
layout: $(GDS)

# rebuilt on every call, so a patched copy never keeps an old drawing
.PHONY: $(GDS)
$(GDS): build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py doc/bgr_core_layout.png build/layout/bgr_core.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py doc/plots/layout_blocks.png $(GDS)

# sheet-skew attempts on copies under build/skew, run once outside CI
.PHONY: skew-attempts
skew-attempts:
	sh doc/sheet_skew/run_attempts.sh

# trim_search: self-checking bench around the model, and the stock OpenROAD flow under build/flow
.PHONY: logic flow
logic:
	tclsh logic/run.tcl

flow:
	tclsh flow/run.tcl

# model parts for the logic bench: the model bench at each corner, then model/parts.svh
MODEL_CONFIG ?= signoff/ramflat.toml
MODEL_CORNERS := tt ss_cold ff_hot

.PHONY: model-parts
model-parts: layout
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim $(MODEL_CONFIG) model --corner $$corner --samples 0 -j 2 --out build/model-parts/$$corner || exit 1; \
	done
	$(PYTHON) model/parts.py build/model-parts

# datasheet curves from the benches, run once outside CI; rewrites doc/plots/*.png
.PHONY: plots
plots: layout cosim
	tclsh doc/plots/run.tcl
