SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CORNER ?= tt
CONFIG := signoff/isasram16x16.toml
CROSSINGS := crossings/isasram16x16.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := macro address_write address_read power leak readpath dead_replica snm wm hold rowdec dff step50 step10 pins pin_timing energy bist
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
DATASHEET := build/datasheet
VALUES ?= build/signoff/isasram16x16/spec/values.csv
VALUES_RUN ?= signoff run $(CONFIG) that wrote $(VALUES)
RUN_STAMP = commit $(shell git rev-parse --short HEAD), $(shell date -u +%Y-%m-%d)

.PHONY: all setup netlists layout rules sim test check signoff sizing crossings model-params datasheet flow $(BENCHES)

all: netlists

# the Python packages that the measurement scripts and their tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy klayout matplotlib

# regular netlists and decks, typed out by their scripts
netlists:
	$(PYTHON) scripts/gen_rowdec.py
	$(PYTHON) scripts/gen_arrays.py
	$(PYTHON) scripts/macro_pattern.py

# column GDS into build/gds, and its picture into doc
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/column.py

# LU.b and the wide-line spacing rule on the column and the three-column tile, measured by the
# project's own script
rules: layout
	$(PYTHON) layout/rules.py build/gds/sram_column.gds --check
	$(PYTHON) layout/rules.py build/gds/sram_column_tile.gds --check

sim: macro

$(BENCHES): setup netlists layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# the sizing search at its own corner, then the write margin fast and cold under mismatch
sizing: setup netlists layout
	signoff sim $(CONFIG) sizing --corner ss
	signoff sim $(CONFIG) wm --corner ff,sf -j 2

# each block's shortest bench once at the crossings of the ranges, figures in build/crossings
crossings: setup netlists layout
	mkdir -p build/crossings
	signoff sim $(CROSSINGS) snm wm hold dff rowdec --corner ss_cold,ff_hot -j 2 --out build/crossings/blocks \
		| tee build/crossings/blocks.txt
	signoff sim $(CROSSINGS) readpath --corner ss_cold,ff_hot --samples 0 -j 2 --out build/crossings/readpath \
		| tee build/crossings/readpath.txt

# the model's parameter files of the five corners, from the model bench, into build/model
model-params: setup netlists layout
	rm -rf build/model && mkdir -p build/model
	# signoff sim exits non-zero on a missed row; the five files are what this target must give
	-signoff sim $(CONFIG) model --corner tt,ss,ff,sf,fs --samples 0 -j 5 --out build/model/runs \
		| tee build/model/model.txt
	cp build/model/runs/spec/model/*/isasram16x16_*.params build/model/
	test $$(ls build/model/isasram16x16_*.params | wc -l) -eq 5
	ls build/model/*.params

# the datasheet's plots, margin statistics and area; the access plot and the margins read the
# values.csv of an earlier signoff run, VALUES, named in the plot by VALUES_RUN
datasheet: setup netlists layout
	mkdir -p $(DATASHEET)
	signoff sim $(CONFIG) snm --corner ff --at vdd=1.08 --at temp=125 --samples 0 --out $(DATASHEET)/snm
	signoff sim $(CONFIG) readpath --corner ss --samples 0 --out $(DATASHEET)/readpath
	$(PYTHON) scripts/plots.py butterfly $(DATASHEET)/snm --out doc/read_butterfly.png \
		--caption "signoff sim snm --corner ff --at vdd=1.08 --at temp=125 --samples 0, $(RUN_STAMP)"
	$(PYTHON) scripts/plots.py read $(DATASHEET)/readpath --out doc/read_ss.png \
		--caption "signoff sim readpath --corner ss --samples 0, extracted column, $(RUN_STAMP)"
	$(PYTHON) scripts/plots.py access $(VALUES) --out doc/access_corners.png --caption "$(VALUES_RUN)"
	$(PYTHON) scripts/margins.py $(VALUES) | tee $(DATASHEET)/margins.md
	$(PYTHON) scripts/area.py | tee $(DATASHEET)/area.md

# the controller through the stock flow, timed at slow and fast by its own script
flow:
	signoff sim $(CONFIG) flow

check: setup
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: netlists check rules signoff
