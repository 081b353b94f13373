# ---------------------------------------------------------------------------
# Makefile: tsense build, tests and design runs
# ---------------------------------------------------------------------------
PYTHON ?= python3

.PHONY: all gmid test signoff

all: gmid

gmid:
	$(PYTHON) scripts/gmid.py build/gmid --markdown doc/gmid_tables.md
