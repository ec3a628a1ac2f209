CONFIG := signoff/navband_micromixer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

GDS := build/gds/navband_input_stage.gds build/gds/navband_quad.gds build/gds/navband_if_buffer.gds build/gds/navband_lo_buffer.gds build/gds/navband_bias.gds
SWEEPS := gain s11 compression isolation sequencing model overdrive lo_power lo_route bias_route startup_extracted
SWEEP_JOBS ?= 6

.PHONY: setup main test unit gds rules png crossings sweeps $(SWEEPS:%=sweep-%) datasheet signoff pending clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy pytest matplotlib

main: $(GDS)
	signoff sim $(CONFIG) conv --corner tt --at f_lo=5e9 --at lowgain=0

unit:
	$(PYTHON) -m pytest -q tests

build/gds/%.gds: layout/%.py
	$(PYTHON) $< $@

gds: $(GDS)

rules: $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

doc/%.png: build/gds/%.gds layout/render.py
	$(PYTHON) layout/render.py $< $@

png: doc/navband_input_stage.png doc/navband_quad.png doc/navband_if_buffer.png doc/navband_lo_buffer.png doc/navband_bias.png

crossings:
	$(PYTHON) benches/crossings.py --jobs 6 --out build/signoff/crossings

$(SWEEPS:%=sweep-%): sweep-%: $(GDS)
	$(PYTHON) benches/record.py $* -j $(SWEEP_JOBS)

sweeps: $(SWEEPS:%=sweep-%)

datasheet:
	$(PYTHON) doc/datasheet.py

signoff: $(GDS)
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit rules signoff pending

clean:
	rm -rf build
