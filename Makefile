# ---------------------------------------------------------------------------
# Makefile  rotpix benches, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG ?= signoff/rotpix.toml
CORNER ?= tt
BENCH  ?= column
PYTHON ?= python3

.PHONY: column sim budget pytest signoff test clean

# the whole tile and its columns at typical
column:
	signoff sim $(CONFIG) column --corner tt

# one bench at one corner
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

budget:
	$(PYTHON) model/budget.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
