# ============================================================================
# Makefile                Hazel-Sigma simulation and sign-off targets
# ============================================================================

CONFIG  := signoff/hazel.toml
CORNER  ?= tt
BENCH   ?= modulator
JOBS    ?= $(shell nproc)
PYTHON  ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := caps_int1 bootstrap_switch ota1 cmfb

.PHONY: all layout picture modulator bench test pytest signoff pending short-check overload-check crossings clean

# whole modulator at the typical corner
all: modulator

# drawn core, GDS in build/layout
layout:
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@for cell in $(DRAWN); do test -s build/layout/$$cell.gds || { echo "no GDS for $$cell"; exit 1; }; done

# picture of the drawn core, committed as doc/core.png
picture: layout
	klayout -zz -r layout/render.py -rd gds="$(DRAWN:%=build/layout/%.gds)" -rd png=doc/core.png

modulator: layout
	signoff sim $(CONFIG) modulator --corner tt -j $(JOBS) --out build/make/modulator

# one bench at one corner, e.g. make bench BENCH=settling CORNER=ss_cold
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS) --out build/make/$(BENCH)-$(CORNER)

# ----------------------------------------------------------------------------
# CI
# ----------------------------------------------------------------------------

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Recorded runs outside CI
# ----------------------------------------------------------------------------

# calibration short at xin = 0.5 against the plain xin = 0 mean
# The shorted run's loop rows miss by design, because their residuals take x from the pins while
# short holds both branches at vcm, so its exit status is ignored. hazel.short_check still fails
# unless that run printed exactly one sinc2 mean.
short-check: layout
	-signoff sim $(CONFIG) modulator --corner tt -j 2 --at xin=0.5 --at short=1 --at trim=64 --out build/make/short-on
	signoff sim $(CONFIG) modulator --corner tt -j 2 --at xin=0 --at short=0 --at trim=64 --out build/make/short-ref
	$(PYTHON) -m hazel.short_check build/make/short-on build/make/short-ref

# whole modulator past its maximum stable amplitude, once outside CI
overload-check: layout
	signoff sim $(CONFIG) modulator --corner tt -j 2 --at xin=0.95 --out build/make/overload

# each block's shortest bench at the crossings of the ranges
CROSSINGS        := ss_cold_high_supply ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := switches ota_op ota1_gain ota1_loop ota2_loop settling trim_step summer_impulse comparator startup modulator

crossings: layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j 2 \
	    --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1; \
	  grep '^row ' build/crossings/$$bench-$$corner.log || tail -3 build/crossings/$$bench-$$corner.log; \
	done; done | tee build/crossings/summary.txt

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Model sweeps
# ----------------------------------------------------------------------------

# DC and sine sweeps with the MSA, e.g. make model-sweep PARAMS=build/model/tt.json
PARAMS ?= ideal

.PHONY: model-sweep model-plots

model-sweep:
	$(PYTHON) -m model.sweep $(PARAMS) --out build/model-sweep

# committed figures in doc/plots
model-plots:
	$(PYTHON) -m model.plots $(PARAMS) --out doc/plots

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

# results tables and figures from a sign-off run, e.g. make datasheet RUN=../clone REVISION=4f7ba34
.PHONY: datasheet plots run-given run-time

run-given:
	@test -n "$(RUN)" -a -n "$(REVISION)" || { echo "give the run's project root and revision: RUN=... REVISION=..."; exit 1; }

datasheet: run-given
	$(PYTHON) -m hazel.datasheet $(RUN) $(REVISION) --out doc/datasheet_results.rst

# committed figures in doc/plots
plots: run-given
	$(PYTHON) -m hazel.plots $(RUN) $(REVISION) --out doc/plots

# seconds of every run folder of a sign-off run, e.g. make run-time RUN=../clone/build/signoff/hazel
run-time:
	@test -n "$(RUN)" || { echo "give a signoff out folder: RUN=..."; exit 1; }
	$(PYTHON) -m hazel.run_time $(RUN)
