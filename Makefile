CORNER ?= tt
CONFIG := signoff/isasram16x16.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := macro address power leak readpath snm wm hold rowdec dff step50 step10
PYTHON ?= python3

.PHONY: all netlists sim test check signoff $(BENCHES)

all: netlists

# regular netlists and decks, typed out by their scripts
netlists:
	$(PYTHON) scripts/gen_rowdec.py
	$(PYTHON) scripts/gen_arrays.py
	$(PYTHON) scripts/macro_pattern.py

sim: macro

$(BENCHES): netlists
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

check:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: netlists check signoff
