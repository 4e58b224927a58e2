# Kensel: build the generated netlists and stimulus, run the macro, run what CI runs.

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

# A run that holds the whole macro takes about 2.8 GB, so parallel runs are limited by
# the available memory as well as by the cores.
JOBS ?= $(shell awk -v cores=$$(nproc) '/MemAvailable/ { jobs = int($$2 / 3000000); \
	if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

.PHONY: all generated macro test unit signoff pending times clean

all: macro

generated:
	$(PYTHON) tools/make_macro.py
	$(PYTHON) benches/stimulus.py

macro: generated
	$(SIGNOFF) sim signoff/kensel.toml macro --corner tt

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: generated
	@status=0; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config -j $(JOBS)"; \
		$(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

times:
	$(PYTHON) tools/bench_times.py $(CONFIGS)

test: unit signoff times pending

clean:
	rm -rf build
