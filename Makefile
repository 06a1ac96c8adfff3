PYTHON ?= python3
BBS = $(PYTHON) -m bbs
TIMED = sh tools/timed
VIEWS = spice lef verilog

.PHONY: install cells views signoff pending unit test library template

# Debian's own Python refuses plain pip installs, so fall back to its override there.
PIP = $(PYTHON) -m pip install --quiet --disable-pip-version-check

install:
	$(PIP) -e '.[test]' || $(PIP) --break-system-packages -e '.[test]'

template:
	$(BBS) template

cells:
	rm -rf $(addprefix build/,gds $(VIEWS))
	$(BBS) cells --out build

views: cells
	for view in $(VIEWS); do rm -f $$view/*; cp build/$$view/* $$view/; done

signoff:
	signoff run signoff/bbs.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

test:
	$(TIMED) install $(MAKE) --no-print-directory install
	$(TIMED) cells $(MAKE) --no-print-directory cells
	$(TIMED) unit $(MAKE) --no-print-directory unit
	$(TIMED) signoff $(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

library:
	$(TIMED) install $(MAKE) --no-print-directory install
	$(TIMED) cells $(MAKE) --no-print-directory cells
	$(TIMED) signoff $(MAKE) --no-print-directory signoff
