PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/%.spice,$(CELLS))

.PHONY: all netlists rtl lockon lockon-phases lockon-read test clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem exits 0 on a broken schematic, so the netlist itself is checked
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x -r --rcfile $(XSCHEMRC) -o $(CURDIR)/build \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $*.sch > $(CURDIR)/build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist of $* is incomplete"; rm -f $@; exit 1; }

rtl: build/align.vvp

build/align.vvp: rtl/align.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

lockon: all
	signoff sim signoff/foglid.toml lockon --corner tt --samples 0

# the lock at two clock-to-tone phases, a quarter of the tone period apart
lockon-phases: all
	signoff sim signoff/foglid.toml lockon --corner tt --samples 0 --at clock_delay=0.5m,0.5125m --out build/signoff/lockon-phases

# the locked output at slow, 2.5 ms (early_mv) and 4 ms (output_mv) after the final switch
lockon-read: all
	signoff sim signoff/foglid.toml lockon --corner slow --samples 0 --out build/signoff/lockon-read

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	tclsh tests/run.tcl
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "pending:"; cat signoff/pending

clean:
	rm -rf build
