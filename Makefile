# GERCA build: xschem leaf cells -> SPICE subcircuits in build/, then benches.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := core postamp alc bias
NETLISTS := $(CELLS:%=build/%.spice)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

all: $(NETLISTS) build/core.gds

# the drawn core: the kit's parametric cells placed by one KLayout script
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

# the ook stimulus is generated; regenerate it when its generator changes
benches/ook_stimulus.spice: benches/make_ook_stimulus.py benches/gerca_bench.py
	$(PYTHON) benches/make_ook_stimulus.py

# the channel at typical: ac and ook, figures printed
run: all benches/ook_stimulus.spice
	signoff sim signoff/gerca.toml ac --corner tt
	signoff sim signoff/gerca.toml ook --corner tt

# the project's tests, then signoff on every configuration
test: all benches/ook_stimulus.spice
	$(PYTHON) -m pytest -q tests
	@for c in $(SIGNED); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# one block bench by hand: make block BENCH=benches/blocks/postamp_ac.sp CORNER=tt
block: all
	tools/runblock $(BENCH) $(or $(CORNER),tt)

# the offset bench with fixed-seed mismatch at the extremes (and tt): offset
# and ALC sink range written to doc/mismatch.md, failures too; exits non-zero
# where a sample failed or the sink's room is under 4 sigma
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

# the channel at the crossings that the corners leave out (ss hot, ff cold,
# passives at tt): every figure into doc/crossings.md; failures exit 1
CROSS_JOBS ?= 2
crossings: all benches/ook_stimulus.spice
	$(PYTHON) tools/crossings.py -j $(CROSS_JOBS)

# the MRGC equations against the transistors: ac on the extracted core at
# each corner (and its crossing rows), the post-amp's block bench, the
# operating-point extraction and model/mrgc.py; table on stdout and
# build/model_check/model_check.json, the plot doc/img/model_zt.png;
# exits 1 over 10 % or on a failed run
model-check: all
	$(PYTHON) model/check.py --out build/model_check --png doc/img/model_zt.png

# the datasheet's plots, from the run folders of signoff sim (see tools/plots.py)
plots:
	$(PYTHON) tools/plots.py

# the datasheet's measurements that no row limits (rin over temperature,
# psrr, overload recovery, noise density) and the runs of its pictures, on
# the extracted core: signoff sim runs one after another in build/ds/,
# figures into doc/measurements.md; a failed run or a missing figure exits 1
DS_JOBS ?= 1
ds-figures: all benches/ook_stimulus.spice
	$(PYTHON) tools/dsfigures.py -j $(DS_JOBS)

# the datasheet's pictures from those runs: zt, eye, wander, rin_temp, noise, psrr
ds-plots:
	$(PYTHON) tools/plots.py --runs build/ds zt eye wander rin_temp noise psrr

# the layout's picture in doc/img (tools/layout_png.py)
layout-png: build/core.gds
	klayout -zz -r tools/layout_png.py -rd gds=build/core.gds -rd png=doc/img/core_layout.png

# the real-number model (model/), built by Verilator into build/model/; the
# binary is what any later bench runs. `make model` builds it and runs the
# 4,000-bit OOK record with the defaults, then scores the record's eye.
VERILATOR ?= verilator
MODEL_JOBS ?= 1
MODEL_SRC := model/gerca_params.sv model/gerca.sv model/tb_gerca.sv
MODEL_BIN := build/model/obj/tb_gerca

# the model is part of the build: bench model runs this binary
all: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_SRC)
	@mkdir -p build/model
	$(VERILATOR) --binary -j $(MODEL_JOBS) -Wall -Wno-DECLFILENAME --no-sched-zero-delay \
	  --top-module tb_gerca --Mdir build/model/obj -o tb_gerca $(MODEL_SRC)

model: $(MODEL_BIN)
	@$(MODEL_BIN) +record=build/model/record.txt > build/model/run.log 2>&1; \
	  rc=$$?; cat build/model/run.log; exit $$rc
	@$(PYTHON) model/record_eye.py build/model/record.txt > build/model/eye.log 2>&1; \
	  rc=$$?; cat build/model/eye.log; exit $$rc

# the model record's eye, for the datasheet (titled with the model's parameters)
model-png: model
	$(PYTHON) model/record_eye.py build/model/record.txt --png doc/img/model_eye.png

clean:
	rm -rf build


.PHONY: all clean run test block plots mismatch layout-png crossings model model-png model-check ds-figures ds-plots
