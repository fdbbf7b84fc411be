# kotare-lna

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/lna.toml
CORE_CONFIG := signoff/lna_core.toml
CROSSINGS := runs/crossings.toml
BENCHES := sparam noise wake supply loop startup dac

.PHONY: all typical test unit signoff pending gmid blocks two-tone plots layout picture clean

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

# Both configurations run even when the first fails, so that CI prints every verdict.
signoff: layout
	@status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# gm/ID tables of the kit's devices
gmid:
	$(SIGNOFF) sim $(CONFIG) gmid
	$(PYTHON) design/gmid.py

# block benches at the signed-off corners and the crossings, tabled in runs/blocks.md
# A missed row makes signoff sim exit 1; every figure is still printed and tabled.
# Each log begins with its command and commit, which record_blocks.py requires.
JOBS ?= 2
BLOCK_RUNS := "$(CONFIG) dac --samples 0" "$(CONFIG) bias" "$(CONFIG) output" "$(CORE_CONFIG) core_gain" \
	"$(CROSSINGS) dac" "$(CROSSINGS) bias" "$(CROSSINGS) output" "$(CROSSINGS) core_gain" "$(CROSSINGS) sparam"

blocks: layout
	@rm -rf build/blocks
	@mkdir -p build/blocks
	@number=0; \
	for run in $(BLOCK_RUNS); do \
	  number=$$((number + 1)); \
	  set -- $$run; \
	  log=build/blocks/$$(printf %02d $$number)_$$(basename $$1 .toml)_$$2.log; \
	  command="$(SIGNOFF) sim $$run -j $(JOBS) --out build/blocks/$$(basename $$1 .toml)_$$2"; \
	  echo "== $$command"; \
	  { echo "command $$command"; echo "commit $$(git describe --always --dirty --abbrev=7)"; } > $$log; \
	  started=$$(date +%s); \
	  $$command 2>&1 | tee -a $$log; \
	  echo "took $$(( $$(date +%s) - started )) s" | tee -a $$log; \
	done
	$(PYTHON) runs/record_blocks.py build/blocks/*.log > build/blocks/blocks.md
	mv build/blocks/blocks.md runs/blocks.md

# whole amplifier's two-tone with the extracted core, tabled against the model in runs/two_tone.md
# Each corner has its own run folder and log, two corners at a time. The model's
# figures are read from the model bench's last run, where there is one.
TONE_CORNERS := tt ss_hot ss_cold ff_cold
TONE_LOGS := $(TONE_CORNERS:%=build/two_tone/%.log)
MODEL_VALUES ?= build/signoff/lna.sim.model/spec/values.csv

two-tone: layout
	@rm -rf build/two_tone
	@mkdir -p build/two_tone
	@$(MAKE) --no-print-directory -j 2 $(TONE_LOGS)
	$(PYTHON) runs/record_two_tone.py $(if $(wildcard $(MODEL_VALUES)),--model $(MODEL_VALUES)) $(TONE_LOGS) > build/two_tone/two_tone.md
	mv build/two_tone/two_tone.md runs/two_tone.md

# A failed run still leaves its log, which record_two_tone.py then refuses.
build/two_tone/%.log:
	@command="$(SIGNOFF) sim $(CONFIG) two_tone --corner $* --out build/two_tone/$*"; \
	echo "== $$command"; \
	{ echo "command $$command"; echo "commit $$(git describe --always --dirty --abbrev=7)"; } > $@; \
	started=$$(date +%s); \
	$$command >> $@ 2>&1; \
	echo "took $$(( $$(date +%s) - started )) s" >> $@; \
	tail -n 3 $@

# datasheet curves from the sparam and noise benches at every corner
# A missed row makes signoff sim exit 1; the plot script still refuses a missing curve.
plots:
	-$(SIGNOFF) sim $(CONFIG) sparam > /dev/null
	-$(SIGNOFF) sim $(CONFIG) noise --samples 0 > /dev/null
	$(PYTHON) design/plot_curves.py

# drawn core, from its schematic, into build/gds/lna_core.gds
# The kit's PCell library writes its modules under fixed names in the temporary
# folder and deletes them after use, so each checkout draws in a folder of its own.
layout:
	@mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON) layout/lna_core.py

# picture of the drawn core for the docs
picture: layout
	klayout -zz -rd gds=build/gds/lna_core.gds -rd png=doc/layout.png -rd width=560 -r layout/picture.py

clean:
	rm -rf build
