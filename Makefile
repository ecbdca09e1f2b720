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

clean:
	rm -rf build

.PHONY: all clean
