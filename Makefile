# dalyx build and checks

PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
JOBS ?= $(shell nproc)
export PYTHON_EXE PDK_ROOT

# Run independent targets side by side, such as the draws of two cells
MAKEFLAGS += --jobs=$(JOBS)

# The slowest draw, dalyx_detff_1, comes first among the flip-flops, so that two jobs start it at once.
CELLS = dalyx_clkinv_1 dalyx_detff_1 dalyx_detffp_1 dalyx_detffc_1

# A fault that patches the program builds it in a folder of its own, since the copied
# build/cmake still names the unpatched tree.
PROGRAM_BUILD = build/cmake
PROGRAM = $(PROGRAM_BUILD)/dalyx
ROW = build/row_template.json
GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)
REPORTS = $(CELLS:%=build/report/%.json)
CHECKED = $(CELLS:%=build/report/%.checked)
PICTURES = $(CELLS:%=doc/%.png)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)

# Kit cells of the noise bench: the reference flip-flop, the drivers and the load
KIT_CELLS = sg13g2_dfrbp_1 sg13g2_buf_1 sg13g2_inv_1
KIT_EXTRACTED = $(KIT_CELLS:%=build/extracted/%.spice)
TYPICAL = build/lib/dalyx_typ_1p20V_25C.lib
SLOW = build/lib/dalyx_slow_1p08V_125C.lib
MODELS = $(CELLS:%=build/verilog/%.v)
CHARACTERISER = $(wildcard char/*.py) char/clock_limits.toml

.PHONY: all check unit-tests draw-case extracted keeper-second capture recheck constraint-check constraint-check-tt constraint-check-ss noise noise-start-state noise-second views summary pending clean FORCE
.DELETE_ON_ERROR:

all: $(GDS) $(LEF) $(REPORTS) $(CHECKED) $(PICTURES) doc/layout_report.md $(TYPICAL) $(SLOW) $(MODELS) block
	@echo "== all: $(words $(CELLS)) cells drawn and characterised, and the block routed"

# Build the program
# The recipe runs every time, and cmake leaves the binary untouched when
# nothing changed, so the cells are redrawn only after a real rebuild.
$(PROGRAM): FORCE
	@echo "== build dalyx"
	cmake -S . -B $(PROGRAM_BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(PROGRAM_BUILD) -j$(JOBS) --target dalyx

# Measure the row template
$(ROW): scripts/row_template.py
	@echo "== measure the row template"
	@mkdir -p $(@D)
	$(PYTHON_EXE) scripts/row_template.py $@

# Draw one cell
build/gds/%.gds build/lef/%.lef build/report/%.json: cells/%.spice cells/%.toml $(PROGRAM) $(ROW)
	@echo "== draw $*"
	@mkdir -p build/gds build/lef build/report
	$(PROGRAM) --kit ihp-sg13g2 --cell cells/$*.spice --options cells/$*.toml --row $(ROW) \
		--gds build/gds/$*.gds --lef build/lef/$*.lef --report build/report/$*.json

# Stop on the program's own findings
# Draw writes the GDS even with findings, so that a fault's build that draws only still reaches the kit's deck.
build/report/%.checked: build/report/%.json scripts/check_findings.py
	@echo "== check the findings of $*"
	python3 scripts/check_findings.py $< $@

# Write the layout report
doc/layout_report.md: $(REPORTS) scripts/layout_report.py
	@echo "== layout report"
	python3 scripts/layout_report.py $@ $(REPORTS)

# Draw one picture
# The wide dalyx_detffp_1 is drawn lower, so that its picture stays under 100 kB.
PICTURE_HEIGHT = 560
doc/dalyx_detffp_1.png: PICTURE_HEIGHT = 440
doc/%.png: build/gds/%.gds scripts/picture.py
	@echo "== picture $*"
	$(PYTHON_EXE) scripts/picture.py --height $(PICTURE_HEIGHT) $< $@

# Extract one cell
build/extracted/%.spice: build/report/%.checked
	@echo "== extract $*"
	signoff extract signoff/dalyx.toml $*

# Characterise one cell at one corner
# Each cell starts as soon as it is extracted, so that a core that finished its draws does not wait for
# the others. Each run has its own work folder and one worker, and make runs JOBS of them side by side.
# Keep the extracted netlists, which the benches and studies read after make has used them
.SECONDARY: $(EXTRACTED)

CHARACTERISED_TT = $(CELLS:%=build/char/tt/%.json)
CHARACTERISED_SS = $(CELLS:%=build/char/ss/%.json)
build/char/tt/%.json: build/extracted/%.spice build/lef/%.lef $(CHARACTERISER)
	@echo "== characterise $* at tt"
	python3 -m char --corner tt --jobs 1 --work build/char/cells/$* --results $@ $*

build/char/ss/%.json: build/extracted/%.spice build/lef/%.lef $(CHARACTERISER)
	@echo "== characterise $* at ss"
	python3 -m char --corner ss --jobs 1 --work build/char/cells/$* --results $@ $*

# Join the cells of one corner into its Liberty, in the order of CELLS
$(TYPICAL): $(CHARACTERISED_TT) char/merge.py char/liberty.py
	@echo "== Liberty at tt"
	python3 -m char.merge --corner tt --results build/char/tt.json --liberty $@ $(CHARACTERISED_TT)

$(SLOW): $(CHARACTERISED_SS) char/merge.py char/liberty.py
	@echo "== Liberty at ss"
	python3 -m char.merge --corner ss --results build/char/ss.json --liberty $@ $(CHARACTERISED_SS)

# Write the Verilog models from the typical Liberty
$(MODELS) &: $(TYPICAL) char/verilog.py char/reader.py
	@echo "== Verilog models"
	python3 -m char.verilog --liberty $(TYPICAL) --out build/verilog $(CELLS)

# Copy the built views to the committed ones
views: $(TYPICAL) $(SLOW) $(MODELS)
	@echo "== copy Liberty and Verilog to lib/ and verilog/"
	@mkdir -p lib verilog
	cp $(TYPICAL) $(SLOW) lib/
	cp $(MODELS) verilog/

# Write the characterisation summary
summary: $(TYPICAL) $(SLOW)
	@echo "== characterisation summary"
	python3 -m char.summary --out doc/characterisation_summary.md build/char/tt.json build/char/ss.json

# Check DET set-up, hold and pulse width against fresh runs
# Each corner runs as soon as its Liberty is written.
constraint-check: constraint-check-tt constraint-check-ss

constraint-check-tt: $(TYPICAL)
	@echo "== DET constraint check at tt"
	python3 -m char.check --corner tt --liberty $(TYPICAL) --jobs $(JOBS)

constraint-check-ss: $(SLOW)
	@echo "== DET constraint check at ss"
	python3 -m char.check --corner ss --liberty $(SLOW) --jobs $(JOBS)

# Draw one test case with a program build of its own, and stop on its findings
# A fault's command uses it with PROGRAM_BUILD set to a folder of the fault's copy.
draw-case: $(PROGRAM) $(ROW)
	@echo "== draw the case $(CASE) with $(PROGRAM)"
	$(PROGRAM) --kit ihp-sg13g2 --cell tests/cases/$(CASE).spice --options tests/cases/layout_options.toml --row $(ROW) \
		--gds $(PROGRAM_BUILD)/$(CASE).gds --lef $(PROGRAM_BUILD)/$(CASE).lef --report $(PROGRAM_BUILD)/$(CASE).json
	python3 scripts/check_findings.py $(PROGRAM_BUILD)/$(CASE).json $(PROGRAM_BUILD)/$(CASE).checked

# Run the unit tests
unit-tests: $(PROGRAM)
	@echo "== C++ tests"
	cmake --build $(PROGRAM_BUILD) -j$(JOBS) --target dalyx_tests
	cd $(PROGRAM_BUILD) && ctest --output-on-failure --no-tests=error -j$(JOBS)
	@echo "== Python tests"
	python3 -m pytest -q tests

# Check everything
# The tests and benches are prerequisites, so that make runs them in job slots that the last
# characterisations leave free.
check: all unit-tests keeper-second capture recheck constraint-check noise-start-state noise-second $(KIT_EXTRACTED)
	$(MAKE) block-sim
	@echo "== signoff"
	signoff run signoff/dalyx.toml

# Run the pattern bench of dalyx_detff_1 on its extracted netlist
extracted: build/gds/dalyx_detff_1.gds
	@echo "== extract dalyx_detff_1"
	signoff extract signoff/dalyx.toml dalyx_detff_1
	@echo "== pattern bench on the extracted netlist"
	python3 benches/sizing/extracted_detff.py --jobs $(JOBS)

# Compare keeper_high of dalyx_detffp_1 with a second simulation
keeper-second: build/extracted/dalyx_detffp_1.spice
	@echo "== second simulation of keeper_high"
	python3 benches/keeper_second.py

# Run the capture bench on the extracted DET cells
capture: $(EXTRACTED)
	@echo "== capture bench"
	python3 benches/capture.py

# Re-simulate Liberty entries with long phases, a fine step and both histories of Q
recheck: $(TYPICAL) $(SLOW)
	@echo "== Liberty re-simulation"
	python3 -m char.recheck --jobs $(JOBS)

# Extract the kit cells of the noise bench as signoff extracts the library's
$(KIT_EXTRACTED): build/extracted/%.spice:
	@echo "== extract $*"
	signoff extract signoff/dalyx.toml $*

# Start the activity-0 runs of the noise bench from both states
noise-start-state: $(EXTRACTED) $(KIT_EXTRACTED)
	@echo "== noise bench from both start states"
	python3 benches/noise/start_state.py --jobs $(JOBS)

# Compare one D to Q delay of the noise bench with a second simulation
noise-second: $(EXTRACTED) $(KIT_EXTRACTED)
	@echo "== second simulation of a noise bench delay"
	python3 benches/noise/second.py

# Run the noise study at both corners and across data rates
noise: $(EXTRACTED) $(KIT_EXTRACTED)
	@echo "== noise study"
	python3 benches/noise/study.py --jobs $(JOBS)

pending:
	@echo "== open items in signoff/pending"
	@cat signoff/pending

clean:
	@echo "== remove build/"
	rm -rf build

FORCE:

# Route the block
# A dalyx cell joins the block's flow, netlist and bench when its name is added to BLOCK_CELLS,
# once its LEF, GDS, Liberty and Verilog model are built.
BLOCK_CELLS = dalyx_clkinv_1 dalyx_detff_1 dalyx_detffp_1 dalyx_detffc_1
BLOCK_WORK = build/block
BLOCK_REPORTS = $(BLOCK_WORK)/reports/ihp-sg13g2/dalyx_block/base
BLOCK_VIEWS = $(BLOCK_CELLS:%=build/lef/%.lef) $(BLOCK_CELLS:%=build/gds/%.gds) $(BLOCK_CELLS:%=verilog/%.v) \
	lib/dalyx_typ_1p20V_25C.lib
BLOCK_THREADS = 1
FLOW_HOME ?= /opt/orfs/flow

.PHONY: block block-sim

# The flow runs one step at a time, since MAKEFLAGS is cleared for it.
block: $(BLOCK_CELLS:%=build/report/%.checked)
	@echo "== route the block with $(BLOCK_CELLS)"
	@for view in $(BLOCK_VIEWS); do \
		test -f $$view || { echo "block: $$view is missing, build the cells first"; exit 1; }; \
	done
	@mkdir -p $(BLOCK_WORK)
	@start=$$(date +%s); \
	cd $(BLOCK_WORK) && MAKEFLAGS= $(MAKE) --no-print-directory --file=$(FLOW_HOME)/Makefile \
		FLOW_HOME=$(FLOW_HOME) WORK_HOME=$(CURDIR)/$(BLOCK_WORK) DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		BLOCK_CELLS="$(BLOCK_CELLS)" NUM_CORES=$(BLOCK_THREADS) && \
	echo "== block flow took $$(( $$(date +%s) - start )) s"
	@echo "== copy the flow's pictures to $(BLOCK_WORK)"
	@ls $(BLOCK_REPORTS)/*.webp.png > /dev/null 2>&1 || { echo "block: the flow left no pictures in $(BLOCK_REPORTS)"; exit 1; }
	@for picture in $(BLOCK_REPORTS)/*.webp.png; do \
		cp $$picture $(BLOCK_WORK)/$$(basename $$picture .webp.png).png; \
	done

# Simulate the routed block
block-sim:
	@echo "== simulate the routed block"
	python3 block/simulate.py --work $(BLOCK_WORK) --cells "$(BLOCK_CELLS)"
