# GERCA build: xschem leaf cells -> SPICE subcircuits in build/, then benches.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := core postamp alc bias
NETLISTS := $(CELLS:%=build/%.spice)

all: $(NETLISTS)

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

# the channel at the crossings that the corners leave out (ss hot, ff cold,
# passives at tt): every figure into docs/crossings.md; failures exit 1
CROSS_JOBS ?= 2
crossings: all benches/ook_stimulus.spice
	$(PYTHON) tools/crossings.py -j $(CROSS_JOBS)

# the datasheet's plots, from the run folders of signoff sim (see tools/plots.py)
plots:
	$(PYTHON) tools/plots.py

clean:
	rm -rf build

.PHONY: all clean run test block plots crossings
