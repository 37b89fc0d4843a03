SHELL := /bin/bash
PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := ac noise servo ambient step testmode function
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup typical test pytest signoff clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# BENCHES AT THE TYPICAL CORNER
typical: setup
	@set -o pipefail; for bench in $(BENCHES); do \
		signoff sim signoff/nirs_tia.toml $$bench --corner tt | grep -E "^(row|$$bench) " || exit 1; \
	done

# WHAT CI RUNS
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@status=0; for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
