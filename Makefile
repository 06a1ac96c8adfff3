# The package and its dependencies live in a virtual environment of this checkout, so
# that two clones on one machine each run their own code.
BASE_PYTHON ?= python3
VENV = .venv
PYTHON = $(VENV)/bin/python
BBS = $(PYTHON) -m bbs
TIMED = sh tools/timed
VIEWS = spice lef verilog

.PHONY: install installed cells arrangement lib models bounds size crosscheck views signoff widths figure3 ripple8 block pending unit test library template

JOBS ?= $(shell nproc)

# The lists below come from the package, which a clean clone has only after `make install`.
ifneq ($(wildcard $(PYTHON)),)
CORNERS := $(shell $(BBS) corners)
CHARACTERISED := $(shell $(BBS) characterised)
PARTS := $(foreach part,$(shell $(BBS) parts),build/lib/$(part).json)
endif

install:
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

installed:
	@test -x $(PYTHON) || { echo "make: the package is not installed here, run 'make install' first"; exit 1; }

template: installed
	$(BBS) template

cells: installed
	rm -rf $(addprefix build/,gds $(VIEWS))
	$(BBS) cells --out build

# Two rows that share a rail, with the drawn cells meeting at their corners, through
# the kit's DRC. It needs the cells from `make cells`.
arrangement: installed
	rm -rf build/arrangement
	$(BBS) arrangement tests/cases/arrangement/corner.yaml --cells build/gds --out build/arrangement
	signoff run signoff/arrangement.toml --only drc,faults

# Each part of a cell at a corner is one ngspice session on the netlist of `signoff
# extract`, and `make lib -j` runs them side by side.
lib: installed
	rm -rf build/lib build/extracted
	signoff extract signoff/bbs.toml $(CHARACTERISED)
	$(MAKE) --no-print-directory $(PARTS)
	$(MAKE) --no-print-directory $(foreach corner,$(CORNERS),build/lib/bbs_$(corner).lib)

build/lib/%.json:
	$(TIMED) $(subst /,-,$*) $(BBS) characterise $(word 2,$(subst /, ,$*)) $(word 1,$(subst /, ,$*)) $(word 3,$(subst /, ,$*))

define corner_rule
build/lib/bbs_$(1).lib: $(filter build/lib/$(1)/%,$(PARTS))
	$$(BBS) liberty $(1)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rule,$(corner))))

models: installed
	$(BBS) models build/lib/bbs_tt.lib --out build

# The sizing bench on each function's kit reference and on our drawn cells. It needs the
# netlists that `make lib` extracts.
SUBJECTS = $(shell $(BBS) subjects)
RUNS = $(foreach corner,$(CORNERS),$(foreach subject,$(SUBJECTS),build/bench/$(corner)/$(subst :,-,$(subject)).json))

bounds: installed
	rm -rf build/bench
	signoff extract signoff/bbs.toml $(shell $(BBS) kit-cells) --to build/bench/kit
	$(MAKE) --no-print-directory $(RUNS)
	$(BBS) bounds --out build/bench
	$(BBS) spec --out build/bench

# A sweep writes sizing/$(CELL).yaml. It needs `make lib bounds` first, for the bench
# inverter and the kit's netlists.
size: installed
	$(BBS) size $(CELL) --workers $(JOBS)

build/bench/%.json:
	$(TIMED) bench-$(subst /,-,$*) $(BBS) bench $(word 1,$(subst -, ,$(notdir $*))) $(patsubst %/,%,$(dir $*)) --inverter $(word 2,$(subst -, ,$(notdir $*)))

# The steps run one after another, as each reads what the one before wrote. Extraction
# matches the layout against the committed schematic, so that goes first.
views:
	$(MAKE) --no-print-directory cells
	for view in spice lef; do rm -f $$view/*; cp build/$$view/* $$view/; done
	$(MAKE) --no-print-directory -j$(JOBS) lib
	$(MAKE) --no-print-directory models
	$(MAKE) --no-print-directory -j$(JOBS) bounds
	rm -f verilog/*; cp build/verilog/* verilog/
	mkdir -p lib && rm -f lib/*.lib && cp build/lib/bbs_*.lib lib/
	cp build/bench/bounds.yaml bench/bounds.yaml
	mkdir -p bench/decks && rm -f bench/decks/*.sp && cp build/bench/decks/*.sp bench/decks/
	cp build/bench/bounds.toml signoff/bounds.toml

signoff:
	signoff run signoff/bbs.toml

# Every swept record against the cell as drawn and extracted now.
crosscheck: installed
	$(PYTHON) tools/crosscheck.py

# bbs_inv_1 and bbs_csc0_1 at the edges of their rows, bbs_csc0_1 folded, and the
# recorded drawings of bbs_csc0_1 and bbs_ha0_1 at narrower widths, drawn by the
# library's code and never committed. They need the tap from `make cells`.
widths: installed
	rm -rf build/widths
	$(BBS) variants tests/cases/widths.yaml --out build/widths
	$(BBS) variants tests/cases/chains.yaml --out build/widths
	$(BBS) variants tests/cases/reuse_csc0.yaml --out build/widths
	$(BBS) variants tests/cases/reuse_ha0.yaml --out build/widths
	signoff run signoff/widths.toml --only drc,lvs,pex,lef,logic

# Every input vector of Figure 3's C3 and of the half adder on the committed models, with
# their specify delays, which Icarus ignores without -gspecify.
figure3:
	mkdir -p build/tb
	iverilog -g2012 -gspecify -o build/tb/figure3 tb/figure3_tb.v verilog/bbs_csc0_1.v verilog/bbs_ha0_1.v
	vvp -N build/tb/figure3

# Every input vector of ripple8 in each style on the committed models, with their
# specify delays.
ripple8: installed
	mkdir -p build/tb
	$(BBS) adder build/tb/ripple8.v
	iverilog -g2012 -gspecify -o build/tb/ripple8 tb/ripple8_tb.v build/tb/ripple8.v verilog/bbs_ha0_1.v verilog/bbs_csc0_1.v verilog/bbs_inv_1.v
	vvp -N build/tb/ripple8
	$(BBS) adder --style conventional build/tb/ripple8_conventional.v
	iverilog -g2012 -gspecify -o build/tb/ripple8_conventional tb/ripple8_tb.v build/tb/ripple8_conventional.v verilog/bbs_ha0_conv_1.v verilog/bbs_csc0_conv_1.v
	vvp -N build/tb/ripple8_conventional

# ripple8 in both styles, placed and routed in one die by OpenROAD flow scripts on the
# platform that bbs.flow writes under build/platform from the drawn cells. signoff's
# routed check reads the result.
block: installed
	$(BBS) block library --out build/block --jobs $(JOBS)
	$(BBS) paths library --out build/block

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

unit: installed
	$(PYTHON) -m pytest -q tests

test:
	$(TIMED) install $(MAKE) --no-print-directory install
	$(TIMED) cells $(MAKE) --no-print-directory cells
	$(TIMED) arrangement $(MAKE) --no-print-directory arrangement
	$(TIMED) lib $(MAKE) --no-print-directory -j$(JOBS) lib
	$(TIMED) models $(MAKE) --no-print-directory models
	$(TIMED) bounds $(MAKE) --no-print-directory -j$(JOBS) bounds
	$(TIMED) block $(MAKE) --no-print-directory block
	$(TIMED) unit $(MAKE) --no-print-directory unit
	$(TIMED) figure3 $(MAKE) --no-print-directory figure3
	$(TIMED) ripple8 $(MAKE) --no-print-directory ripple8
	$(TIMED) signoff $(MAKE) --no-print-directory signoff
	$(TIMED) crosscheck $(MAKE) --no-print-directory crosscheck
	$(TIMED) widths $(MAKE) --no-print-directory widths
	@$(MAKE) --no-print-directory pending

library:
	$(TIMED) install $(MAKE) --no-print-directory install
	$(TIMED) cells $(MAKE) --no-print-directory cells
	$(TIMED) lib $(MAKE) --no-print-directory -j$(JOBS) lib
	$(TIMED) models $(MAKE) --no-print-directory models
	$(TIMED) bounds $(MAKE) --no-print-directory -j$(JOBS) bounds
	$(TIMED) block $(MAKE) --no-print-directory block
	$(TIMED) signoff $(MAKE) --no-print-directory signoff
