# ---------------------------------------------------------------------------
# Makefile: GERCA netlists, layout, model and long sweeps
# ---------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := core postamp alc bias guard
NETLISTS := $(CELLS:%=build/%.spice)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

all: $(NETLISTS) build/core.gds

# ---------------------------------------------------------------------------
# Netlists and layout
# ---------------------------------------------------------------------------
# drawn core
build/core.gds: layout/core.py
	@mkdir -p build
	klayout -zz -r layout/core.py -rd out=$@

# xschem writes the top level as a commented subcircuit; the sed makes it a
# real .subckt so that signoff and the channel can instantiate it.
build/%.spice: blocks/%.sch blocks/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/$*.raw.spice > $@
	@rm -f build/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
# generated ook stimulus
benches/ook_stimulus.spice: benches/make_ook_stimulus.py benches/gerca_bench.py
	$(PYTHON) benches/make_ook_stimulus.py

# channel at typical: ac and ook
run: all benches/ook_stimulus.spice
	signoff sim signoff/gerca.toml ac --corner tt
	signoff sim signoff/gerca.toml ook --corner tt

# tests, then signoff on every configuration
test: all benches/ook_stimulus.spice
	$(PYTHON) -m pytest -q tests
	@for c in $(SIGNED); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# one block bench: make block BENCH=benches/blocks/postamp_ac.sp CORNER=tt
block: all
	tools/runblock $(BENCH) $(or $(CORNER),tt)

# ---------------------------------------------------------------------------
# Long sweeps
# ---------------------------------------------------------------------------
# Offset and ALC sink range over fixed-seed mismatch at the extremes, into
# doc/mismatch.md. A failed sample, or a sink room under 4 sigma, exits 1.
MISMATCH_CORNERS := ss_cold ff_hot tt
MISMATCH_SAMPLES := 30
mismatch: all
	@mkdir -p build/mismatch
	@for c in $(MISMATCH_CORNERS); do \
	  echo "== signoff sim offset --corner $$c --samples $(MISMATCH_SAMPLES)"; \
	  signoff sim signoff/gerca.toml offset --corner $$c --samples $(MISMATCH_SAMPLES) \
	    --out build/mismatch/$$c -j 2 > build/mismatch/$$c.log 2>&1 || echo "signoff sim failed at $$c (build/mismatch/$$c.log)"; \
	done
	$(PYTHON) tools/mismatch.py --samples $(MISMATCH_SAMPLES) --out doc/mismatch.md \
	  $(MISMATCH_CORNERS:%=build/mismatch/%)

# Channel at the crossings that the corners leave out, into doc/crossings.md;
# a failure exits 1.
CROSS_JOBS ?= 2
crossings: all benches/ook_stimulus.spice
	$(PYTHON) tools/crossings.py -j $(CROSS_JOBS)

# MRGC equations against the extracted core at each corner; an error over
# 10 % or a failed run exits 1.
model-check: all
	$(PYTHON) model/check.py --out build/model_check --png doc/img/model_zt.png

# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------
# plots from the run folders of signoff sim
plots:
	$(PYTHON) tools/plots.py

# Measurements that no row limits, on the extracted core, into
# doc/measurements.md; a failed run or a missing figure exits 1.
DS_JOBS ?= 1
ds-figures: all benches/ook_stimulus.spice
	$(PYTHON) tools/dsfigures.py -j $(DS_JOBS)

# pictures from the ds-figures runs
ds-plots:
	$(PYTHON) tools/plots.py --runs build/ds zt eye wander rin_temp noise psrr

# layout picture
layout-png: build/core.gds
	klayout -zz -r tools/layout_png.py -rd gds=build/core.gds -rd png=doc/img/core_layout.png

# ---------------------------------------------------------------------------
# Real-number model
# ---------------------------------------------------------------------------
VERILATOR ?= verilator
MODEL_JOBS ?= 1
MODEL_SRC := model/gerca_params.sv model/gerca.sv model/tb_gerca.sv
MODEL_BIN := build/model/obj/tb_gerca

# part of the build: bench model runs this binary
all: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_SRC)
	@mkdir -p build/model
	$(VERILATOR) --binary -j $(MODEL_JOBS) -Wall -Wno-DECLFILENAME --no-sched-zero-delay \
	  --top-module tb_gerca --Mdir build/model/obj -o tb_gerca $(MODEL_SRC)

# 4,000-bit OOK record with the defaults, then its eye
model: $(MODEL_BIN)
	@$(MODEL_BIN) +record=build/model/record.txt > build/model/run.log 2>&1; \
	  rc=$$?; cat build/model/run.log; exit $$rc
	@$(PYTHON) model/record_eye.py build/model/record.txt > build/model/eye.log 2>&1; \
	  rc=$$?; cat build/model/eye.log; exit $$rc

# record's eye picture
model-png: model
	$(PYTHON) model/record_eye.py build/model/record.txt --png doc/img/model_eye.png

clean:
	rm -rf build


.PHONY: all clean run test block plots mismatch layout-png crossings model model-png model-check ds-figures ds-plots
