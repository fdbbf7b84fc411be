# kotare-lna

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/lna.toml
CROSSINGS := runs/crossings.toml
BENCHES := sparam noise wake supply loop startup dac

.PHONY: all typical test unit signoff pending gmid blocks plots clean

all: typical

# every bench at the typical corner, then one table of the rows
typical:
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 \
	    || echo "== $$bench: a row is missed or the run failed (see above)"; \
	done
	@echo
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@for bench in $(BENCHES); do tail -n +3 build/signoff/lna.sim.$$bench/spec/table.md; done

# the check that CI runs
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# gm/ID tables of the kit's devices
gmid:
	$(SIGNOFF) sim $(CONFIG) gmid
	$(PYTHON) design/gmid.py

# block benches at the signed-off corners and the crossings
# A missed row makes signoff sim exit 1; every figure is still printed.
blocks:
	-$(SIGNOFF) sim $(CONFIG) dac
	$(SIGNOFF) sim $(CONFIG) bias
	$(SIGNOFF) sim $(CONFIG) output
	$(SIGNOFF) sim $(CROSSINGS) dac
	$(SIGNOFF) sim $(CROSSINGS) bias
	$(SIGNOFF) sim $(CROSSINGS) output
	-$(SIGNOFF) sim $(CROSSINGS) sparam

# datasheet curves from the sparam and noise benches at every corner
# A missed row makes signoff sim exit 1; the plot script still refuses a missing curve.
plots:
	-$(SIGNOFF) sim $(CONFIG) sparam > /dev/null
	-$(SIGNOFF) sim $(CONFIG) noise --samples 0 > /dev/null
	$(PYTHON) design/plot_curves.py

clean:
	rm -rf build
