# nipdrive

PYTHON ?= python3
CORNER ?= tt
POUT ?= -6
SPACING ?= 20e6
RCG ?=
CONFIGURATIONS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff twotone zenv kfactor rcg-sweep

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# Run every configuration, then fail if any one failed
signoff:
	@failed=""; \
	for configuration in $(CONFIGURATIONS); do \
		echo "signoff run $$configuration"; \
		signoff run $$configuration || failed="$$failed $$configuration"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

twotone:
	$(PYTHON) -m nipdrive.twotone --corner $(CORNER) --pout $(POUT) --spacing $(SPACING)

zenv:
	$(PYTHON) -m nipdrive.zenv --corner $(CORNER) $(if $(RCG),--rcg $(RCG))

kfactor:
	$(PYTHON) -m nipdrive.kfactor --corner $(CORNER)

rcg-sweep:
	$(PYTHON) -m nipdrive.rcgsweep --corner $(CORNER)
