# rufmatch build and checks

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DESIGN := build/sizing/channel.json
BLOCKS := bandpass rectifier lowpass channel input_pair
LIBRARY := $(wildcard rufmatch/*.py rufmatch/primitives/*.py)
VIEWS := build/views/xschem/channel.sym build/views/lef/channel.lef build/views/xschem/channel_ac.spice \
	build/views/channel.osdi build/views/veriloga/channel.inc

.PHONY: all views model-speed check test signoff centroid gradient guard-ring pending clean portraits doc-tables mc crossings consonants consonant-analysis consonant-table

all: $(BLOCKS:%=build/netlists/%.spice) $(BLOCKS:%=build/gds/%.gds) $(VIEWS)

# set up the virtual environment
$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test,plot]"
	touch $@

# size the channel
$(DESIGN): $(VENV)/done $(wildcard rufmatch/sizing/*.py) rufmatch/spice.py rufmatch/netlist.py
	$(PY) -m rufmatch.sizing $@

# write the schematic netlists
build/netlists/%.spice: $(DESIGN) blocks/%.py scripts/netlist.py rufmatch/netlist.py
	$(PY) scripts/netlist.py $* --design $(DESIGN) --out $@

# draw the layouts in KLayout with the kit's PCells. The kit's PCell library writes its preprocessed modules
# to a fixed name in the temporary folder and deletes them, so each run gets a folder of its own.
build/gds/%.gds: $(DESIGN) blocks/%.py scripts/layout.py $(LIBRARY)
	@mkdir -p $(dir $@)
	tmp=$$(mktemp -d) && KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$$tmp klayout -zz -rd block=$* -rd design=$(DESIGN) \
		-rd out=$@ -r scripts/layout.py; status=$$?; rm -rf $$tmp; exit $$status
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

# write the hand-over views: the symbol from the port list, the LEF from the built GDS, and the xschem netlist
# of the symbol's testbench
build/views/xschem/%.sym: $(DESIGN) build/netlists/%.spice blocks/%.py scripts/symbol.py rufmatch/views/symbol.py \
		rufmatch/views/ports.py
	$(PY) scripts/symbol.py $* --design $(DESIGN) --netlist build/netlists/$*.spice --out $@

build/views/lef/%.lef: build/gds/%.gds $(DESIGN) blocks/%.py scripts/lef.py rufmatch/views/lef.py rufmatch/views/ports.py \
		rufmatch/checks/centroid.py
	$(PY) scripts/lef.py $* --design $(DESIGN) --gds $< --out $@

build/views/xschem/channel_ac.spice: views/xschem/channel_ac.sch views/xschem/channel.sym views/xschem/xschemrc \
		scripts/xschem_netlist.py rufmatch/views/xschem.py
	$(PY) scripts/xschem_netlist.py $< --out $(dir $@)

# compile the channel's Verilog-A model for ngspice, and write its cards from the design file
build/views/channel.osdi: views/veriloga/channel.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@
	@test -s $@ || { echo "openvaf: $@ was not written"; exit 1; }

build/views/veriloga/channel.inc: $(DESIGN) scripts/model_card.py rufmatch/views/model.py
	$(PY) scripts/model_card.py --design $(DESIGN) --out $@

# copy the built symbol, LEF and model cards over the committed ones, after a change to the cell or its generators
views: build/views/xschem/channel.sym build/views/lef/channel.lef build/views/veriloga/channel.inc
	cp build/views/xschem/channel.sym views/xschem/channel.sym
	cp build/views/lef/channel.lef views/lef/channel.lef
	cp build/views/veriloga/channel.inc views/veriloga/channel.inc

# time the model's tone against the extracted channel's at tt, and drive a 16-channel bank of the model with
# KA (initial), outside CI
model-speed: all
	$(PY) scripts/model_speed.py

# draw the phase portraits and write the tables of doc/sizing.rst, both committed as generated files
portraits: $(DESIGN)
	$(PY) scripts/phase_portraits.py --design $(DESIGN)

doc-tables: $(DESIGN)
	$(PY) scripts/sizing_tables.py --design $(DESIGN)

# run the mismatch rows with many samples at their corners, outside CI, and write doc/generated/mc.rst with
# the histograms under doc/figures. The 40-sample figures beside them come from the last signoff run.
SAMPLES ?= 300
JOBS ?= $(shell nproc)
mc: all
	$(PY) scripts/mc.py --samples $(SAMPLES) --jobs $(JOBS)

# run the channel's benches at the crossings of signoff/crossings.toml, outside CI, and write
# doc/generated/crossings.rst
crossings: all
	$(PY) scripts/crossings.py --jobs $(JOBS)

# run every consonant of the formant table through the consonant bench at tt, ss and ff, at two levels, and
# KA (initial) over five noise seeds, outside CI, and write doc/generated/consonants.rst with its chart
consonants: all
	$(PY) scripts/consonants.py --jobs $(JOBS)

# integrate state equation (1) and its linear form under every consonant at tt, ss and ff, outside CI, and write
# doc/generated/consonant_analysis.rst
consonant-analysis: $(DESIGN)
	$(PY) scripts/consonant_analysis.py --jobs $(JOBS)

# write the formant table that the consonant bench reads from a copy of the paper, given as PAPER
consonant-table:
	python3 scripts/consonant_table.py $(PAPER)

test: all
	$(PY) -m pytest -q --ignore=tests/after_signoff tests

signoff: all
	signoff run signoff/channel.toml
	signoff run signoff/buffer.toml

# hold the matched groups of every built cell to one centroid
centroid: all
	$(PY) -m rufmatch.checks.centroid --design $(DESIGN) $(BLOCKS)

# hold every gate of every built cell inside a closed tap ring
guard-ring: all
	$(PY) -m rufmatch.checks.guard_ring $(BLOCKS)

# give the input pair a linear threshold gradient along x and y
gradient: all
	$(PY) -m rufmatch.checks.gradient --design $(DESIGN) input_pair

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# run the tests, the matching and guard-ring checks, sign off both configurations, read the sign-off run, then print what is open
check: all
	@start=$$(date +%s); \
	$(PY) -m pytest -q --ignore=tests/after_signoff tests; tests=$$?; \
	echo "time: pytest $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory centroid; centroid=$$?; \
	echo "time: centroid $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory gradient; gradient=$$?; \
	echo "time: gradient $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); \
	$(MAKE) --no-print-directory guard-ring; ring=$$?; \
	echo "time: guard ring $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); \
	signoff run signoff/channel.toml; verdict=$$?; \
	echo "time: signoff run channel $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); \
	signoff run signoff/buffer.toml; buffer=$$?; \
	echo "time: signoff run buffer $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); \
	$(PY) -m pytest -q -rA tests/after_signoff; after=$$?; \
	echo "time: pytest after sign-off $$(( $$(date +%s) - start )) s"; \
	$(MAKE) --no-print-directory pending; \
	test $$tests -eq 0 && test $$centroid -eq 0 && test $$gradient -eq 0 && test $$ring -eq 0 && \
	test $$verdict -eq 0 && test $$buffer -eq 0 && test $$after -eq 0

clean:
	rm -rf build
