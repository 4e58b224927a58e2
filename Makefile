# Kensel: build the generated netlists and stimulus, run the macro, run what CI runs.

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

# Parallel runs are sized by memory as well as by cores. The peak of one `macro` run with
# the drawn columns, measured with /usr/bin/time at tt, is 2.9 GB; the runs may take what
# is available less a fifth of the machine's memory.
RUN_PEAK_KB := 2900000
JOBS ?= $(shell awk -v cores=$$(nproc) -v peak=$(RUN_PEAK_KB) '/MemTotal/ { total = $$2 } \
	/MemAvailable/ { available = $$2 } END { jobs = int((available - total / 5) / peak); \
	if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

DRAWN := kensel_column kensel_replica kensel_coldrv kensel_rowdec kensel_readmux
CROSSINGS := ss_cold,ff_hot_low,ff_cold_high
CROSSING_BENCHES := ctrl rowdec readmux coldrv wm snm replica droop access decode
WIRING_BENCHES := snm replica droop access

.PHONY: all generated layout layout-png plots macro crossings test unit signoff pending times clean

all: macro

generated:
	$(PYTHON) tools/make_macro.py
	$(PYTHON) benches/stimulus.py

# every drawn block, into build/layout/
LAYOUTS := $(wildcard layout/kensel_*.py)

layout:
	@for script in $(LAYOUTS); do echo "$(PYTHON_EXE) $$script"; $(PYTHON_EXE) $$script || exit 1; done

# picture widths in pixels; the core and the mux are wide
PNG_WIDTH_kensel_core := 720
PNG_WIDTH_kensel_readmux := 480

layout-png: layout
	@for script in $(LAYOUTS); do block=$$(basename $$script .py); \
		width=$$(case $$block in kensel_core) echo $(PNG_WIDTH_kensel_core);; \
			kensel_readmux) echo $(PNG_WIDTH_kensel_readmux);; *) echo 240;; esac); \
		echo "klayout -zz -r tools/layout_png.py -rd gds=build/layout/$$block.gds -rd png=doc/$$block.png -rd width=$$width"; \
		klayout -zz -r tools/layout_png.py -rd gds=build/layout/$$block.gds -rd png=doc/$$block.png \
			-rd width=$$width || exit 1; \
	done

# the datasheet plots in doc/, from the run folders of signoff run, or of the folders in PLOT_RUNS
PLOT_RUNS ?=

plots:
	$(PYTHON) -m venv build/plots-venv
	build/plots-venv/bin/pip install --quiet matplotlib
	build/plots-venv/bin/python tools/plots.py $(PLOT_RUNS)

macro: generated layout
	@echo "== the macro bench at tt: the acceptance pattern on the transistor netlist with the"
	@echo "   drawn blocks extracted, one ngspice run of about 25 minutes that prints nothing"
	@echo "   until it ends; its log is build/macro/spec/macro/tt/run.log"
	$(SIGNOFF) sim signoff/kensel.toml macro --corner tt --out build/macro

# once, outside CI; the results go in doc/crossings.md
crossings: generated layout
	for block in $(DRAWN); do \
		$(SIGNOFF) extract signoff/$$block.toml $$block || exit 1; \
		for factor in 1.00 0.90 1.10; do \
			$(PYTHON) tools/scale_wiring.py build/extracted/$$block.spice $$factor \
				build/crossings/$${block}_x$$factor.spice || exit 1; \
		done; \
	done
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		-j $(JOBS) --out build/crossings/supply
	$(SIGNOFF) sim crossings/crossings.toml $(WIRING_BENCHES) --corner ss_low_cap -D wiring=0.90 \
		--samples 0 -j $(JOBS) --out build/crossings/low_wiring
	$(SIGNOFF) sim crossings/crossings.toml $(WIRING_BENCHES) --corner ff_high_cap -D wiring=1.10 \
		--samples 0 -j $(JOBS) --out build/crossings/high_wiring

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: generated layout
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
