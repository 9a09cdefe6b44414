# nipdrive

PYTHON ?= python3
CORNER ?= tt
POUT ?= -6
SPACING ?= 20e6
RCG ?=
VIEW ?= schematic
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest layout extract signoff twotone zenv kfactor rcg-sweep

test: pytest layout signoff

# Draw the core from the kit's generators into build/layout
layout:
	mkdir -p build/layout
	cd build/layout && timeout 900 magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/nipdrive_core.tcl </dev/null

pytest:
	$(PYTHON) -m pytest -v tests

# Extract the drawn core as signoff simulates it, into build/extracted
extract: layout
	signoff extract signoff/nipdrive_core.toml nipdrive_core

# Run every configuration, then fail if any one failed
signoff:
	@failed=""; \
	for configuration in $(CONFIGURATIONS); do \
		echo "signoff run $$configuration"; \
		signoff run $$configuration || failed="$$failed $$configuration"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

twotone: $(if $(filter extracted,$(VIEW)),extract)
	$(PYTHON) -m nipdrive.twotone --corner $(CORNER) --pout $(POUT) --spacing $(SPACING) --view $(VIEW)

zenv: $(if $(filter extracted,$(VIEW)),extract)
	$(PYTHON) -m nipdrive.zenv --corner $(CORNER) --view $(VIEW) $(if $(RCG),--rcg $(RCG))

kfactor: $(if $(filter extracted,$(VIEW)),extract)
	$(PYTHON) -m nipdrive.kfactor --corner $(CORNER) --view $(VIEW)

rcg-sweep:
	$(PYTHON) -m nipdrive.rcgsweep --corner $(CORNER)
