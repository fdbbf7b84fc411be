# kotare-lna

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/lna.toml
CORE_CONFIG := signoff/lna_core.toml
CROSSINGS := runs/crossings.toml
BENCHES := sparam noise wake supply loop startup dac
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all typical test unit signoff pending gmid blocks two-tone touchstone plots layout picture model trim trim-fresh clean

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
# The fresh trim codes, which the second run compares with the committed ones,
# are picked while the drawn core is checked.
signoff: layout model
	@status=0; \
	$(MAKE) --no-print-directory trim-fresh > build/trim-fresh.log 2>&1 & trim=$$!; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1; \
	wait $$trim || { echo "== make trim-fresh failed"; status=1; }; \
	cat build/trim-fresh.log; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# behavioural model, compiled with OpenVAF
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	openvaf model/lna.va -o $@

# trim codes of the four corners from the model bench
# trim-fresh writes build/trim/codes.sp, which signoff holds equal to the
# committed trim/codes.sp; trim also replaces the committed copy. A missed row
# makes signoff sim exit 1, while a failed run leaves no table and the trim
# script then refuses to write the codes.
# trim-fresh simulates the core as drawn in build/gds, so make layout comes first.
TRIM_TABLES := build/trim/runs/spec/model
trim-fresh: model
	@rm -rf build/trim
	@mkdir -p build/trim
	-$(SIGNOFF) sim $(CONFIG) model --samples 0 -j 4 --out build/trim/runs
	$(PYTHON) model/trim.py codes --tt $(TRIM_TABLES)/tt/model_codes.csv --ss_hot $(TRIM_TABLES)/ss_hot/model_codes.csv \
	  --ss_cold $(TRIM_TABLES)/ss_cold/model_codes.csv --ff_cold $(TRIM_TABLES)/ff_cold/model_codes.csv --out build/trim/codes.sp

trim: layout model
	$(MAKE) --no-print-directory trim-fresh
	cp build/trim/codes.sp trim/codes.sp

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

# one bench at the four corners into a folder of its own, two simulations at a time
# The log begins with the command and commit, which the Touchstone files and the
# plots name. A missed row makes signoff sim exit 1; the scripts that read the
# run still refuse a missing curve.
define corner_run
	@rm -rf $(2) $(2).log
	@mkdir -p $(dir $(2))
	@command="$(SIGNOFF) sim $(CONFIG) $(1) -j $(JOBS) --out $(2)"; \
	echo "== $$command"; \
	{ echo "command $$command"; echo "commit $$(git describe --always --dirty --abbrev=7)"; } > $(2).log; \
	$$command >> $(2).log 2>&1 || echo "== $(1): a row is missed or a run failed (see $(2).log)"
endef

# S-parameter view of the whole amplifier at every corner, from the wide sweep
touchstone: layout
	@rm -rf build/touchstone
	$(call corner_run,sparam,build/touchstone/sparam)
	@set -e; command=$$(sed -n '1s/^command //p' build/touchstone/sparam.log); \
	commit=$$(sed -n '2s/^commit //p' build/touchstone/sparam.log); \
	for corner in $(CORNERS); do \
	  $(PYTHON) benches/touchstone.py build/touchstone/sparam/spec/sparam/$$corner \
	    build/touchstone/kotare_lna_$$corner.s2p --corner $$corner --command "$$command" --commit "$$commit"; \
	done

# datasheet curves, Smith chart, wake-up envelope and trim curves at every corner
plots: touchstone model
	$(call corner_run,noise --samples 0,build/plots/noise)
	$(call corner_run,wake,build/plots/wake)
	$(MAKE) --no-print-directory trim-fresh
	$(PYTHON) design/plot_curves.py
	$(PYTHON) design/plot_trim.py

# whole amplifier's two-tone with the extracted core, tabled against the model in runs/two_tone.md
# Each corner has its own run folder and log, two corners at a time. The model's
# figures come from the model bench's run at the four corners (make trim-fresh),
# made first at the same commit.
TONE_CORNERS := tt ss_hot ss_cold ff_cold
TONE_LOGS := $(TONE_CORNERS:%=build/two_tone/%.log)
MODEL_VALUES ?= build/trim/runs/spec/values.csv

two-tone: layout model
	$(MAKE) --no-print-directory trim-fresh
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
