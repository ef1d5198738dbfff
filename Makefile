PYTHON := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BAND ?= 1
CROSSINGS := ss_hot ff_hot_low_vdd ff_cold ss_cold_low_rc ff_hot_high_rc
BLOCK_BENCHES := drv_tb bias_tb startup core_tb buf_tb

.PHONY: setup test burst signoff crossings layout netlist ctrl flow model supply energy plots clean

setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

# one burst at tt with its figures, and its plot in build/burst.png
# signoff sim also judges the rows of the other codes at this code and exits 1 when one misses,
# so exit 1 passes only with the figures line and a missed row in the log
burst: setup layout
	@rm -rf build/burst && mkdir -p build
	@status=0; \
	signoff sim signoff/meaflick.toml pulse --corner tt --samples 0 --at band=$(BAND) --out build/burst \
	  > build/burst.log 2>&1 || status=$$?; \
	if ! grep -q '^pulse tt band=$(BAND)\.0: fc_ghz=' build/burst.log; then \
	  cat build/burst.log; echo "burst: the pulse bench printed no figures (signoff sim exit $$status)"; exit 1; fi; \
	if [ $$status -ne 0 ] && ! { [ $$status -eq 1 ] && grep -q '^row [a-z0-9_]*, missed on the' build/burst.log; }; then \
	  cat build/burst.log; echo "burst: signoff sim failed with exit $$status"; exit 1; fi
	@grep '^pulse tt band=$(BAND)\.0:' build/burst.log
	@grep '^row [a-z0-9_]*_b$(BAND),' build/burst.log || true
	$(PYTHON) -m measure.plot build/burst/spec/pulse/tt_band_$(BAND).0/pulse.txt build/burst.png
	@echo "plot: build/burst.png"

signoff: setup layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# block benches at the crossings, outside CI, and doc/crossings.md
crossings: setup layout
	@rm -rf build/crossings && mkdir -p build/crossings
	@signoff --version > build/crossings/version
	@for crossing in $(CROSSINGS); do \
	  echo "signoff sim crossings/crossings.toml at $$crossing"; status=0; \
	  signoff sim crossings/crossings.toml $(BLOCK_BENCHES) --corner $$crossing -j 2 \
	    --out build/crossings/$$crossing > build/crossings/$$crossing.log 2>&1 || status=$$?; \
	  echo $$status > build/crossings/$$crossing.status; \
	done
	$(PYTHON) doc/crossings.py build/crossings doc/crossings.md

layout: setup
	$(PYTHON) layout/core.py

# controller: transistor netlist for tx, Icarus bench, OpenROAD flow
netlist:
	python3 flow/netlist.py build/ctrl/ctrl.spice

ctrl:
	SIGNOFF_DIR=build/ctrl/bench bash rtl/bench.sh

flow:
	SIGNOFF_DIR=build/flow bash flow/run.sh

# the model's bench on one corner and code
model: setup layout
	signoff sim signoff/meaflick.toml model --corner tt --at band=$(BAND) --samples 0 --out build/model

# pulse bench over the supply range at tt, outside CI, and doc/supply.md
supply: setup layout
	@rm -rf build/supply && mkdir -p build/supply
	@signoff --version > build/supply/version
	@status=0; signoff sim signoff/meaflick.toml pulse --corner tt --at band=0,1,2 --at vdd=1.62,1.71,1.8,1.89,1.98 \
	  --samples 0 -j 6 --out build/supply/run > build/supply/run.log 2>&1 || status=$$?; echo $$status > build/supply/status
	$(PYTHON) doc/supply.py build/supply doc/supply.md

# energy of each block at the three corners, outside CI, into doc/datasheet.md
energy: setup layout
	@rm -rf build/energy && mkdir -p build/energy
	@signoff --version > build/energy/version
	signoff sim signoff/meaflick.toml energy --corner tt,ss_cold,ff_hot --at band=0 --samples 0 -j 3 \
	  --out build/energy/run > build/energy/run.log 2>&1
	$(PYTHON) doc/energy.py build/energy/run.log

# datasheet plots and results from the last sign-off run
plots: setup
	$(PYTHON) doc/plots.py build/signoff/meaflick
	$(PYTHON) doc/results.py build/signoff/meaflick

clean:
	rm -rf build
