SHELL := /bin/bash
PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
DRAWN_CONFIGS := signoff/nirs_core.toml signoff/nirs_injector.toml signoff/nirs_bias.toml signoff/nirs_buffer.toml \
	signoff/nirs_servo.toml signoff/nirs_filter.toml signoff/nirs_overload.toml signoff/nirs_tia_top.toml \
	signoff/nirs_dual_top.toml
CONFIGS := signoff/nirs_tia.toml $(DRAWN_CONFIGS)
LAYOUTS := nirs_core nirs_injector nirs_bias nirs_buffer nirs_servo nirs_filter nirs_overload
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)
BENCHES := ac noise servo ambient step testmode testmode_half function supply amplitude
TYPICAL_BENCHES := $(BENCHES) testmode_pad model
export PATH := $(abspath $(VENV))/bin:$(PATH)
# One thread for the OpenBLAS under NumPy and SciPy in the post scripts, the tester, the model and the
# tests: every core already runs a simulation, and idle BLAS threads spinning beside them took four times
# the CPU of the half-step post script (14.4 s against 3.6 s, the same wall time and figures).
export OPENBLAS_NUM_THREADS := 1

.PHONY: setup typical crossings dual-corners layout layout-png routes plots test pytest signoff clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# BENCHES AT THE TYPICAL CORNER
# One signoff sim runs every bench side by side and prints their figures and rows when all are done.
typical: setup
	@set -o pipefail; benches="$(TYPICAL_BENCHES)"; \
	signoff sim signoff/nirs_tia.toml $$benches --corner tt -j $(JOBS) | grep -E "^(row|$${benches// /|}) "

# CROSSINGS, OUTSIDE CI
# Each entry is name:corner:settings, the settings joined by + and passed as --at.
CROSSINGS := ss_hot:ss_cold:temp=85 ss_cold_1v9:ss_cold:vdd=1.9 ff_hot_1v7:ff_hot:vdd=1.7 \
	ff_cold:ff_cold: ss_cold_rclow:ss_cold_rclow: ss_hot_rclow:ss_cold_rclow:temp=85 \
	ff_hot_rchigh:ff_hot_rchigh:

crossings: setup
	@mkdir -p build/crossings; for crossing in $(CROSSINGS); do \
		IFS=: read -r name corner settings <<< "$$crossing"; \
		at=""; for setting in $${settings//+/ }; do at="$$at --at $$setting"; done; \
		signoff sim signoff/crossings.toml $(BENCHES) --corner $$corner $$at --samples 0 -j $(JOBS) \
			--out build/crossings/$$name > build/crossings/$$name.log 2>&1; \
		echo "$$name: signoff sim exit $$?, $$(grep -c -E '^row .*(missed|not measured)' build/crossings/$$name.log) rows missed or not measured"; \
	done; grep -H -E "^(row|[a-z]+ [a-z_]+ )" build/crossings/*.log > build/crossings/summary.txt

# DUAL MISMATCH AT THE PROJECT CORNERS, OUTSIDE CI
# CI runs the dual's mismatch rows at tt, ss_cold and ff_hot; these are the other two corners.
DUAL_CORNERS := ss_cold_rclow ff_cold

dual-corners: setup
	@mkdir -p build/dual_corners; for corner in $(DUAL_CORNERS); do \
		signoff sim signoff/nirs_tia.toml dual --corner $$corner --samples 10 -j $(JOBS) \
			--out build/dual_corners/$$corner > build/dual_corners/$$corner.log 2>&1; \
		echo "$$corner: signoff sim exit $$?"; grep -E "^row " build/dual_corners/$$corner.log; \
	done

# LAYOUT
layout: $(LAYOUTS:%=build/layout/%.gds) build/layout/nirs_tia.gds build/layout/nirs_dual.gds

# The top reads the leaves' GDS and the dual reads the top's. Each writes its LEF abstract beside its GDS.
build/layout/nirs_tia.gds: $(LAYOUTS:%=build/layout/%.gds)
build/layout/nirs_dual.gds: build/layout/nirs_tia.gds

build/layout/nirs_bias.gds build/layout/nirs_buffer.gds build/layout/nirs_overload.gds build/layout/nirs_tia.gds \
	build/layout/nirs_dual.gds: layout/geometry.tcl

build/layout/nirs_tia.gds build/layout/nirs_dual.gds: layout/top_helpers.tcl

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout; rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout: $< wrote no $@, see build/layout/$*.log" >&2; exit 1; }

# ROUTES OF THE DRAWN TOP
# benches/routes.spice is committed. This writes it again from the top's and the leaves' extractions.
routes: layout
	@for cell in $(LAYOUTS); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	signoff extract signoff/nirs_tia_top.toml nirs_tia
	python3 layout/routes.py

# The pictures in doc/ need a Python with the klayout module.
layout-png: layout
	$(PYTHON_EXE) layout/render.py $(LAYOUTS) nirs_tia nirs_dual

# DATASHEET PLOTS
plots: setup layout-png
	$(PYTHON) doc/plots.py

# WHAT CI RUNS
# The layouts build side by side, then the tests run beside the configurations.
test:
	$(MAKE) -j $(JOBS) setup layout
	$(MAKE) -j 2 pytest signoff

# The views' test reads the LEF abstracts that the layout writes.
pytest: setup layout
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, nirs_tia.toml on all cores and each drawn one on two, so that the
# cores stay full until the last run ends. Each log is printed whole once every run is done.
signoff: setup
	@mkdir -p build/signoff-logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
		jobs=2; if [ $$config = signoff/nirs_tia.toml ]; then jobs=$(JOBS); fi; \
		signoff run -j $$jobs $$config > build/signoff-logs/$$(basename $$config .toml).log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff-logs/$$(basename $$config .toml).log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
