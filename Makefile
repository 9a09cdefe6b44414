# nipdrive

PYTHON ?= python3
CORNER ?= tt
POUT ?= -6
SPACING ?= 20e6
RCG ?=
VIEW ?= schematic
PYTHON_EXE ?= $(PYTHON)
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest layout extract signoff twotone twotone-record zenv kfactor rcg-sweep
.PHONY: vcg-sweep overdrive mismatch iref-sweep passives crossings schematic-rows layout-plot model coeffs model-sweep

test: pytest layout gdscheck model junctions signoff

# Compile the Verilog-A model; the .osdi is built here, never committed
model: build/model.osdi

build/model.osdi: models/nipdrive.va
	mkdir -p build
	openvaf $< -o $@

# Fit the CS coefficients and the model's loads at a corner, into build/coeffs
TEMP ?=
coeffs:
	$(PYTHON) -m nipdrive.coeffs --corner $(CORNER) $(if $(TEMP),--temp $(TEMP))

# Record the model's IMD3 against output per tone
model-sweep: model $(if $(filter extracted,$(VIEW)),extract)
	$(PYTHON) -m nipdrive.model --corner $(CORNER) --view $(VIEW) --sweep doc/data/model_twotone.csv

# Draw the core from the kit's generators into build/layout
layout:
	mkdir -p build/layout
	cd build/layout && timeout 900 magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/nipdrive_core.tcl </dev/null

pytest:
	$(PYTHON) -m pytest -v tests

# Check the built GDS for straps, via cuts, tap wiring and latch-up distance against layout/straps.csv
.PHONY: gdscheck
gdscheck: layout
	$(PYTHON) -m nipdrive.gdscheck

# Extract the drawn core into build/extracted, then merge its parallel fingers for sign-off
# signoff extract copies the netlist that a configuration names as extracted, so Magic's own comes
# from a copy of the core's configuration without that key.
EXTRACTED := build/extracted/nipdrive_core.spice
MERGED := build/extracted/nipdrive_core_merged.spice
EXTRACT_CONFIGURATION := build/extract/nipdrive_core.toml

extract: layout
	mkdir -p build/extract
	grep -v '^extracted = ' signoff/nipdrive_core.toml > $(EXTRACT_CONFIGURATION)
	signoff extract $(EXTRACT_CONFIGURATION) nipdrive_core
	$(PYTHON) -m nipdrive.merge $(EXTRACTED) $(MERGED)

# Compare each net's junction area and perimeter, extracted against schematic
.PHONY: junctions
junctions: extract
	$(PYTHON) -m nipdrive.junctions

# Run every configuration, then fail if any one failed
signoff: model extract
	@failed=""; \
	for configuration in $(CONFIGURATIONS); do \
		echo "signoff run $$configuration"; \
		signoff run $$configuration || failed="$$failed $$configuration"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

# Print both IMD3 sidebands and keep the run's row under build/
twotone: $(if $(filter extracted,$(VIEW)),extract)
	$(PYTHON) -m nipdrive.twotone --corner $(CORNER) --pout $(POUT) --spacing $(SPACING) --view $(VIEW) --record build/nipdrive/twotone.csv

# Record the run's row in doc/data/twotone.csv
twotone-record: $(if $(filter extracted,$(VIEW)),extract)
	$(PYTHON) -m nipdrive.twotone --corner $(CORNER) --pout $(POUT) --spacing $(SPACING) --view $(VIEW) --record doc/data/twotone.csv --make-target twotone-record

zenv: $(if $(filter extracted,$(VIEW)),extract)
	$(PYTHON) -m nipdrive.zenv --corner $(CORNER) --view $(VIEW) $(if $(RCG),--rcg $(RCG))

kfactor: $(if $(filter extracted,$(VIEW)),extract)
	$(PYTHON) -m nipdrive.kfactor --corner $(CORNER) --view $(VIEW)

rcg-sweep:
	$(PYTHON) -m nipdrive.rcgsweep --corner $(CORNER)

# Recorded runs outside signoff, each into doc/data
vcg-sweep:
	$(PYTHON) -m nipdrive.vcgsweep --corner ff_cold

overdrive:
	$(PYTHON) -m nipdrive.overdrive --corners ff_cold ss_cold ss_cold_hv ss_cold_hv_high

mismatch:
	$(PYTHON) -m nipdrive.mismatch --corner tt --seeds 20 -j $(JOBS)

iref-sweep:
	$(PYTHON) -m nipdrive.irefsweep --corners ss_cold tt ff_cold --iref 450 500 550

passives:
	$(PYTHON) -m nipdrive.passives --corners tt ss_hot

crossings:
	$(PYTHON) -m nipdrive.crossings

# Record the off current in skewed and fast silicon at 125 C at both supplies
.PHONY: off-current
off-current:
	$(PYTHON) -m nipdrive.crossings --corners sf_hot_lv sf_hot_hv fs_hot_lv fs_hot_hv ff_hot_lv ff_hot_hv --benches offstate --output doc/data/off_current.csv --make-target off-current

# Record the rows that the specification holds to schematic transistors
SCHEMATIC_OUT := build/signoff/schematic-rows
schematic-rows: layout model
	signoff sim signoff/nipdrive.toml sparam compress twotone model --schematic -j 4 --out $(SCHEMATIC_OUT)
	{ echo "# made by: make schematic-rows (signoff sim signoff/nipdrive.toml sparam compress twotone model --schematic -j 4), schematic transistors at every corner, imd3_asym over 20 mismatch samples at tt, the model rows against the schematic amplifier at tt, circuit at $$(git rev-parse --short HEAD)"; \
	  cat $(SCHEMATIC_OUT)/spec/values.csv; } > doc/data/schematic_rows.csv

# Compare the secant and stepped P1dB searches on the extracted core
.PHONY: compress-compare
compress-compare: extract
	$(PYTHON) -m nipdrive.compresscompare --corners tt ss_cold_hv

# Record peak voltages into loads on the 2:1, 3:1 and open circles, on the extracted core
.PHONY: loadpull
JOBS ?= 3
loadpull: extract
	$(PYTHON) -m nipdrive.loadpull --corners ff_cold ss_cold ss_cold_hv -j $(JOBS)

# Record the same loads at the crossing of ss, 1.89 V, -40 C and high passives, which sets the rated input
.PHONY: loadpull-crossing
loadpull-crossing: extract
	$(PYTHON) -m nipdrive.loadpull --corners ss_cold_hv_high -j $(JOBS) --output doc/data/loadpull_crossing.csv --rating-output doc/data/loadpull_crossing_rating.csv

# Record the same loads at the rated input with enable low, on the extracted core
.PHONY: loadpull-off
loadpull-off: extract
	$(PYTHON) -m nipdrive.loadpull --enable-low --corners ff_cold ss_cold ss_cold_hv -j $(JOBS)

# Rate the input again from the load-mismatch record, without simulating
.PHONY: loadpull-rating
loadpull-rating:
	$(PYTHON) -m nipdrive.loadpull --from-record

# Record the replica ratio at tt with the drawn sa, sb and sd against none
.PHONY: sa-sb
sa-sb:
	$(PYTHON) -m nipdrive.sasb

# Draw the layout picture from the built GDS
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

# S-parameters of every corner as Touchstone files, on the extracted core unless VIEW is given
.PHONY: touchstone power-sweep datasheet
TOUCHSTONE_VIEW := $(if $(filter command line environment,$(origin VIEW)),$(VIEW),extracted)
touchstone: $(if $(filter extracted,$(TOUCHSTONE_VIEW)),extract)
	$(PYTHON) -m nipdrive.touchstone --view $(TOUCHSTONE_VIEW)

power-sweep:
	$(PYTHON) -m nipdrive.powersweep --corner tt

# Draw the curves and the characteristics table from the records and the Touchstone files
datasheet: touchstone
	$(PYTHON) -m nipdrive.datasheet --view $(TOUCHSTONE_VIEW)

# Record IMD3 and Z_env against CG width and R_CG, and IMD3 at the CS g_m3 zero
.PHONY: cg-width
cg-width: model
	$(PYTHON) -m nipdrive.cgwidth --corner tt

# Record the idle bench at every corner on the core extracted with resistance and capacitance
.PHONY: rc-idle
rc-idle: layout
	$(PYTHON) -m nipdrive.rcidle

# Compare Magic's per-finger core with the merged one at tt, with mismatch samples, into doc/data/merge_compare.csv
.PHONY: merge-compare cpu-compare
merge-compare: model extract
	$(PYTHON) -m nipdrive.mergecompare -j $(JOBS)

# Record each bench's CPU at every corner and sample on both core netlists, into doc/data/cpu_compare.csv
cpu-compare: model extract
	$(PYTHON) -m nipdrive.cpucompare -j $(JOBS)
