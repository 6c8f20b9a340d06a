BAND ?= 2
VTUNE ?= 0.6
VENV ?= .venv
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml) signoff/corners.toml
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup tt corners test signoff layout pex pn model datasheet clean

setup: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy matplotlib pytest
	touch $@

tt: setup
	signoff sim signoff/gaito.toml osc --corner tt --samples 0 --at band=$(BAND) --at vtune=$(VTUNE)

# every corner and the mismatch run, kept in runs/ whether they pass or not
corners: setup
	mkdir -p runs
	-signoff sim signoff/gaito.toml osc tune push --corner tt,slow,fast,slow_cold --out build/corners \
		> runs/corners.log 2>&1
	cp build/corners/spec/table.md runs/corners.md
	cat runs/corners.log

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

layout pex pn model datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build
