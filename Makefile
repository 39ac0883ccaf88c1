# Sacpa build, benches and tests

PYTHON := build/venv/bin/python
CELLS := sacpa_cell sacpa_drv sacpa_bias sacpa_en
NETLISTS := $(CELLS:%=build/netlists/%.spice)
BENCHES := model wake pout7 pout4 passives sp sp_pd odd dc cellgain pd
BENCHES8 := crest8 pout8 sp8 sp_pd8 impedance8 odd8 dc8 pd8 passives8

.PHONY: all venv netlists layout layout-png test typical typical8 sweep sweep8 signoff clean datasheet-figures schematics block-diagram sweep-model converge converge8 npn-study enable-timing evm

all: netlists venv layout

venv: build/venv/.done

build/venv/.done: pyproject.toml
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -e ".[test,plot]"
	touch $@

netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch xschem/netlist.sh
	xschem/netlist.sh $* build/netlists

# drawn core, its schematic netlist and a picture of it
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

DRAWN := sacpa_core sacpa_drv sacpa_bias sacpa_en

layout: $(DRAWN:%=build/mag/%.gds) build/netlists/sacpa_core.spice

build/mag/%.gds: mag/%.tcl mag/sacpa_lib.tcl mag/sacpa_pcell.py
	mkdir -p build/mag
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) mag/$*.tcl </dev/null >build/mag/$*.log 2>&1 \
		|| { tail -20 build/mag/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/mag/$*.log; echo "magic wrote no $@" >&2; exit 1; }
	@grep '^$*:' build/mag/$*.log

# xschem comments out a top cell's .subckt lines, which the core needs back
build/netlists/sacpa_core.spice: spice/sacpa_core.spice build/netlists/sacpa_cell.spice build/netlists/sacpa_bias.spice
	{ cat spice/sacpa_core.spice; \
	  sed -e '/^\*\* sch_path/d' -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
		build/netlists/sacpa_cell.spice build/netlists/sacpa_bias.spice; } >$@

layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/mag/%.gds mag/layout_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r mag/layout_png.py

test: all
	$(PYTHON) -m pytest -q tests

# every bench once at the typical corner, and the table of results
typical: all
	@echo "make typical: $(BENCHES) at tt; the model and wake runs are the longest,"
	@echo "  about 13 minutes on 8 cores with nothing else running (58 CPU minutes), and nothing is printed until they end"
	signoff sim signoff/sacpa.toml $(BENCHES) --corner tt --samples 0 --out build/signoff/typical; \
	status=$$?; cat build/signoff/typical/spec/table.md; exit $$status

# the eight-way variant's benches once at the typical corner (its crest row runs at high supplies)
typical8: all
	signoff sim signoff/sacpa.toml $(BENCHES8) --corner tt --samples 0 --out build/signoff/typical8; \
	status=$$?; cat build/signoff/typical8/spec/table.md; exit $$status

# output power against available input in 1 dB steps, at tt unless CORNER is given
CORNER ?= tt

sweep: all
	$(PYTHON) scripts/sweep.py --corner $(CORNER)

# the eight-way variant's figures that CI does not run, at every corner, with mismatch, k_pp,
# wake-up and its compression sweep at tt (doc/eightway_rows.rst, doc/eightway_runs.rst,
# doc/compression8.csv and .png); 399 CPU minutes at de16b20, 1 h 24 min on 8 cores with other runs beside it
sweep8: all
	$(PYTHON) scripts/sweep8.py

# the behavioural model at every corner, its compression, AM-PM and ACPR spectrum
sweep-model: all
	$(PYTHON) scripts/sweep_model.py --out doc/model

signoff: all
	signoff run signoff/sacpa.toml

# converged figures of the binding rows at their worst corners, on the kit's card and on the
# study copy with the epi charge at zero (build/converge/converge.csv); CASES picks some
CASES ?=

converge: all
	$(PYTHON) scripts/converge.py $(CASES)

# the eight-way cases alone, on the signoff sim runs of the last make sweep8 (build/converge8)
converge8: all
	$(PYTHON) scripts/converge.py --out build/converge8 --runs-from build/sweep8 \
		pout8_ss_hot pout8_kpp pout8_tt crest8_ff_cold crest8_kpp

# EVM budget at every corner from the model and sp benches and a .noise run of the whole
# amplifier (doc/evm_tables.rst and doc/evm.png)
evm: all
	$(PYTHON) scripts/evm.py

# the enable's timing at ss_cold and ss_hot, VDD12 1.08 and 1.32 V (build/enable_timing)
enable-timing: all
	$(PYTHON) scripts/enable_timing.py

# one npn13G2 driven hard at 60 GHz over a series of integration settings
npn-study: venv
	$(PYTHON) scripts/npn_study.py

clean:
	rm -rf build

# datasheet plots and their table, from sp, sp_pd, wake, pout4, dc and pd runs and make sweep's table
datasheet-figures: all
	$(PYTHON) scripts/datasheet.py --out doc

# leaf schematic pictures in doc/, made by make schematics and committed with xschem/export.sh
# (xschem prints an SVG without X, ImageMagick's magick or convert renders the PNG)
SCHEMATIC_PNGS := $(CELLS:%=doc/schematic_%.png)

schematics: $(SCHEMATIC_PNGS)

doc/schematic_%.png: xschem/%.sch xschem/export.sh
	xschem/export.sh $* $@

# datasheet block diagram, drawn by doc/block_diagram.py and committed with it
block-diagram: venv
	$(PYTHON) doc/block_diagram.py
