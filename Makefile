PYTHON := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BAND ?= 1

.PHONY: setup test burst signoff clean

setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

# one burst at tt with its figures, and doc/burst.png
burst: setup
	mkdir -p build
	@# sim exits 1 while any row of another code misses at this code, so the figures line and the plot decide
	-signoff sim signoff/meaflick.toml pulse --corner tt --samples 0 --at band=$(BAND) --out build/burst > build/burst.log 2>&1
	@grep '^pulse tt' build/burst.log
	$(PYTHON) -m measure.plot build/burst/spec/pulse/tt_band_$(BAND).0/pulse.txt doc/burst.png

signoff: setup
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
