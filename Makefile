# Pudgem, constant-gm bias generator on IHP SG13G2.
#   make run    power the generator up at the typical corner: the four output currents and the start-up time
#   make layout the drawn blocks' layouts from their klayout.db scripts: build/gds/pudgem_{core,casbias,outbank}.gds
#               and the 1.2 V variant's build/gds/pudgem_lv_{core,casbias,outbank}.gds
#   make layout-png   the committed pictures of them, doc/pudgem_{,lv_}{core,casbias,outbank}_layout.png
#   make test   unit tests of the measurement scripts, then the layout, then signoff run on each configuration
#               in signoff/ (pudgem and pudgem_lv, the 1.2 V variant, each with its three drawn blocks), the
#               1.2 V run's decks read for hv devices and levels, the 1.2 V blocks' extracted fingers against
#               their schematics, every drawn block's substrate ties within LU.b's reach of every part of its N+
#               active, then the pending list. Fails on SIGNOFF FAIL or ERROR.
# Needs: ngspice, KLayout, the IHP SG13G2 kit under $PDK_ROOT, signoff, python3 with numpy and pytest
# (matplotlib for make curves).

PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: run test unit layout layout-png signoff lv-decks lv-fingers latchup pending clean

# The nominal part (no mismatch draw): power-on and brown-out from 1 ns supply steps, then the supply current.
run: layout
	$(SIGNOFF) sim signoff/pudgem.toml startup_step --corner tt --samples 0
	@grep -h "^settled:" build/signoff/pudgem.sim.startup_step/spec/startup_step/tt/post.log
	$(SIGNOFF) sim signoff/pudgem.toml iq --corner tt

test: unit signoff lv-decks lv-fingers latchup pending

unit:
	$(PYTHON) tests/cases/make_cases.py
	git diff --exit-code -- tests/cases || (echo "tests/cases differ from their generator's output"; exit 1)
	$(PYTHON) -m pytest -q tests

# each script takes seconds: always rerun, so that a patched copy never keeps a stale GDS. The kit's PCell library
# writes its preprocessed modules to the temporary folder under fixed names, so each tree gets its own
# (signoff builds its faults' copies at once: doc/notes/layout-pcell-tmp-race.md)
LAYOUT_TMP := $(CURDIR)/build/tmp
BLOCKS := pudgem_core pudgem_casbias pudgem_outbank pudgem_lv_core pudgem_lv_casbias pudgem_lv_outbank
layout:
	mkdir -p $(LAYOUT_TMP)
	@set -e; for b in $(BLOCKS); do echo "klayout -zz -r layout/$$b.py"; \
	  TMPDIR=$(LAYOUT_TMP) $(KLAYOUT) -zz -r layout/$$b.py; done

layout-png: layout
	@set -e; for b in $(BLOCKS); do TMPDIR=$(LAYOUT_TMP) $(KLAYOUT) -zz -rd cell=$$b -r layout/plot_layout.py; done

# every configuration at once, each run's output into build/signoff-logs/NAME.log and printed whole when all have
# ended: the two whole generators take each core the machine has (their long start-up benches leave tails that the
# other fills) and the six drawn blocks two each. Fails if any run ends other than SIGNOFF PASS or OPEN.
JOBS ?= $(shell nproc)
SIGNOFF_LOGS := build/signoff-logs
signoff: layout
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  case $$n in pudgem|pudgem_lv) j=$(JOBS);; *) j=2;; esac; \
	  echo "== signoff run -j $$j $$c (log $(SIGNOFF_LOGS)/$$n.log)"; \
	  ( $(SIGNOFF) run -j $$j $$c > $(SIGNOFF_LOGS)/$$n.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$n.rc ) & \
	done; wait
	@bad=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat $(SIGNOFF_LOGS)/$$n.log; rc=$$(cat $(SIGNOFF_LOGS)/$$n.rc 2>/dev/null || echo missing); \
	  [ "$$rc" = 0 ] || { echo "== $$c: signoff exited $$rc"; bad=1; }; done; exit $$bad

# the 1.2 V run's decks as simulated: no sg13_hv device, no 3.3 V level, EN dips within 0.3..0.7 of vdd (R24)
lv-decks:
	$(PYTHON) tests/lv_run_decks.py

# the 1.2 V blocks' extracted netlists (their own signoff runs): each device's finger count and width as the
# schematic gives them, since LVS adds parallel fingers (R26)
lv-fingers:
	$(PYTHON) tests/lv_fingers.py

# the six drawn blocks (build/gds/, from `make layout`): every part of every N+ area outside the N-well within 20 um
# of a substrate tie, as the kit's rule LU.b states it; the kit's deck flags only an area wholly beyond that reach
latchup:
	$(PYTHON) tests/latchup.py

pending:
	@echo "== signoff/pending (open items: unmet rows with their figures, parts not built yet)"
	@cat signoff/pending

clean:
	rm -rf build

# ---- longer sweeps, outside `make test` and CI; their results are recorded in doc/notes/ ----
.PHONY: crossings mismatch-corners curves temp-sweep model-records startup-seeds datasheet-plots trim-sweep trim-accuracy

# Crossings the locked corners leave out (sweeps/crossings.toml; VARIANT=lv: sweeps/lv_crossings.toml):
# doc/notes/crossings.md.
VARIANT ?= pudgem
crossings: layout
	VARIANT=$(VARIANT) sh sweeps/crossings.sh

# The mismatch bench's 30 seeds at slow_cold and fast_hot (and tt beside them), gm*R over 10 seeds at tt:
# doc/notes/mismatch-corners.md.
mismatch-corners:
	sh sweeps/mismatch_corners.sh

# The datasheet's transistor-level curves (sweeps/curves.toml): start-up, gm*R over temperature, supply
# rejection, output compliance and noise, plotted into doc/curve_*.png by doc/plot_curves.py: doc/notes/curves.md.
# The model's noise spectra (make model-records) are drawn beside the transistors'.
NOISE_MODEL ?= $(foreach c,tt slow_cold fast_hot,build/model-records/model_noise_$(c).csv)
curves: layout
	NOISE_MODEL="$(NOISE_MODEL)" sh sweeps/curves.sh

# OUT1..OUT4's settled current from -40 to 125 C in 5 C steps at 3.0, 3.3 and 3.6 V, tt, no mismatch:
# build/temp-sweep/iout_temp.csv (for the model's plot beside it; doc/notes/curves.md).
temp-sweep: layout
	sh sweeps/temp_sweep.sh

# The model's records (sweeps/model_records.toml): its OUT1 over temperature beside temp-sweep's
# (doc/curve_temp.png), 10,000 mismatch draws a corner (doc/curve_mismatch.png), its noise spectra for
# curves: doc/notes/model-records.md. Needs make temp-sweep first.
model-records: layout
	sh sweeps/model_records.sh

# The 300-seed start-up record: the start-up rows with 300 mismatch seeds at each locked corner, the
# histogram of t_settle and the count of runs stuck (hours; JOBS runs at a time): doc/records/startup_seeds.md.
startup-seeds: layout
	sh sweeps/startup_seeds.sh

# The trimmed current at test: the trim walk at 27 C, 3.3 V over the kit's process and resistor corners, each
# part's code chosen as a tester would: doc/records/trim_accuracy.md.
trim-accuracy: layout
	sh sweeps/trim_accuracy.sh

# All 16 trim codes on transistors at tt, slow_cold and fast_hot, each leaf cell extracted, beside the model's
# prediction at each (sweeps/trim_sweep.toml: one transient a corner walks the codes), into doc/records/trim.csv;
# fails when the model lies over 0.5 % from the transistors at any code; doc/plot_trim.py draws doc/curve_trim.png
# from the record. SCHEMATIC=1 runs the schematics.
trim-sweep: layout
	sh sweeps/trim_sweep.sh
	$(PYTHON) doc/plot_trim.py

# Every datasheet plot, in the order they need each other.
datasheet-plots:
	$(MAKE) temp-sweep
	$(MAKE) model-records
	$(MAKE) curves
