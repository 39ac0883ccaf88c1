# Sacpa build, benches and tests

PYTHON := build/venv/bin/python
CELLS := sacpa_cell sacpa_drv sacpa_bias sacpa_en
NETLISTS := $(CELLS:%=build/netlists/%.spice)
BENCHES := passives sp sp_pd odd pout4 pout7 wake pd

.PHONY: all venv netlists test typical sweep signoff clean

all: netlists venv

venv: build/venv/.done

build/venv/.done: pyproject.toml
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -e ".[test,plot]"
	touch $@

netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch xschem/netlist.sh
	xschem/netlist.sh $* build/netlists

test: all
	$(PYTHON) -m pytest -q tests

# every bench once at the typical corner, and the table of results
typical: all
	signoff sim signoff/sacpa.toml $(BENCHES) --corner tt --samples 0 --out build/signoff/typical; \
	status=$$?; cat build/signoff/typical/spec/table.md; exit $$status

# output power against available input at tt, in 1 dB steps
sweep: all
	$(PYTHON) benches/sweep.py --out doc/compression

signoff: all
	signoff run signoff/sacpa.toml

clean:
	rm -rf build
