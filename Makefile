CONFIG := signoff/navband_micromixer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: setup main test unit signoff pending clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy pytest

main:
	signoff sim $(CONFIG) conv --corner tt --at f_lo=5e9 --at lowgain=0

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
