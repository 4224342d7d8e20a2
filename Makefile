PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/%.spice,$(CELLS))

.PHONY: all netlists rtl model layout picture plots flow lockon lockon-phases lockon-read lockon-sweep lockon-settling lockon-bank model-sweep model-interferers crossings test clean

all: netlists rtl model layout

netlists: $(NETLISTS)

# xschem exits 0 on a broken schematic, so the netlist itself is checked
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	cd xschem && PDK=ihp-sg13g2 xschem -n -s -q -x -r --rcfile $(XSCHEMRC) -o $(CURDIR)/build \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $*.sch > $(CURDIR)/build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist of $* is incomplete"; rm -f $@; exit 1; }

layout: build/ampmod.gds build/ampmod_extracted.spice

# Magic leaves EXTBlock and nSD out of an rhigh, so they are added to the GDS
build/ampmod.gds: layout/ampmod.tcl layout/rhigh_layers.py
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ampmod.tcl > build/ampmod.magic.log 2>&1
	$(PYTHON_EXE) layout/rhigh_layers.py $@

# the core's simulation netlist: Magic's extraction with each device's fingers
# merged, the n-wells of the input pair and the resistors' wire resistance
build/ampmod_extracted.spice: build/ampmod.gds build/ampmod.spice layout/extract.tcl
	@rm -f $@
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl > build/ampmod_extracted.log 2>&1
	@test -s $@ || { grep 'extract:' build/ampmod_extracted.log; echo "extraction of ampmod failed"; exit 1; }

picture: doc/ampmod.png

doc/ampmod.png: build/ampmod.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# the datasheet plots in doc/ from their own runs; needs ImageMagick, outside CI.
# --out empties its folder first, so the short benches share one call.
plots: all
	signoff sim signoff/foglid.toml ampmod_ac tps_reach --corner tt,slow,fast --samples 0 -j 2 --out build/signoff/plots
	signoff sim signoff/foglid.toml lockon --corner tt --samples 0 -j 1 --out build/signoff/plots-lockon
	tclsh tools/plots.tcl build/signoff/plots build/signoff/plots-lockon

rtl: build/align.vvp

build/align.vvp: rtl/align.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# the stock OpenROAD flow for align into build/flow, then its timing and routing figures
flow:
	tclsh tools/flow.tcl

# the package of parameters goes first, ahead of the blocks that import it
MODEL_SOURCES := model/params.sv $(filter-out model/params.sv,$(wildcard model/*.sv)) rtl/align.sv

model: build/model.vvp

build/model.vvp: $(MODEL_SOURCES)
	@mkdir -p build
	iverilog -g2012 -s run -o $@ $(MODEL_SOURCES)

lockon: all
	signoff sim signoff/foglid.toml lockon --corner tt --samples 0

# A lock-on from another start phase misses the start_phase rows, which judge
# the specification's start of -122 deg, and one at another clock delay has no
# model to compare its edges with, so signoff sim exits 1; such a target passes
# when each of its runs reached its end and printed its residual phase.
# $(call lockon_at,corner,--at values,name,number of runs)
comma := ,
define lockon_at
signoff sim signoff/foglid.toml lockon --corner $(1) --samples 0 --at $(2) --out build/signoff/$(3) \
	  > build/$(3).log; cat build/$(3).log; test $$(grep -c ' phase_error_deg=' build/$(3).log) -eq $(4)
endef

# the lock at two clock-to-tone phases, a quarter of the tone period apart
lockon-phases: all
	$(call lockon_at,tt,clock_delay=2.0m$(comma)2.0125m,lockon-phases,2)

# the locked output at slow, 2.5 ms (early_mv) and 4 ms (output_mv) after the final switch
lockon-read: all
	signoff sim signoff/foglid.toml lockon --corner slow --samples 0 --out build/signoff/lockon-read

# the lock from twelve start phases, 15 to 345 deg behind the tone, at one
# corner (make lockon-sweep CORNER=slow)
CORNER ?= tt
lockon-sweep: all
	$(call lockon_at,$(CORNER),start_phase=15$(comma)45$(comma)75$(comma)105$(comma)135$(comma)165$(comma)195$(comma)225$(comma)255$(comma)285$(comma)315$(comma)345,lockon-sweep-$(CORNER),12)

# design review R7 at slow: the search runs on Q+ with its zero at code 16, so
# the first trial follows the largest step of the search
lockon-settling: all
	$(call lockon_at,slow,$$(cat tests/cases/lockon_settling.at),lockon-settling,1)

# design review R19 at slow: from 132 deg, which stopped at a code edge while
# the bank's segment nodes had no driven level
lockon-bank: all
	$(call lockon_at,slow,$$(cat tests/cases/lockon_bank.at),lockon-bank,1)

# the model at one corner, outside CI: the lock-on from every degree of
# start phase, and the rejection case over interferer frequency and
# amplitude (make model-sweep CORNER=slow FREQ=19900)
FREQ ?= 20000
# (1 deg steps at 20 kHz, 3 deg at other frequencies)
SWEEP_BENCH = $(if $(filter 20000,$(FREQ)),model_sweep,model_sweep_edge)
model-sweep: all
	signoff sim benches/model_sweeps.toml $(SWEEP_BENCH) --corner $(CORNER) --samples 0 --at freq=$(FREQ) \
	  --out build/signoff/model-sweep-$(CORNER)-$(FREQ) > build/model-sweep-$(CORNER)-$(FREQ).log; \
	  status=$$?; grep -h '^sweep' build/signoff/model-sweep-$(CORNER)-$(FREQ)/spec/$(SWEEP_BENCH)/*/command.log; exit $$status

model-interferers: all
	signoff sim benches/model_sweeps.toml model_interferers --corner $(CORNER) --samples 0 \
	  --out build/signoff/model-interferers-$(CORNER) > build/model-interferers-$(CORNER).log; \
	  status=$$?; grep '^interferer' build/signoff/model-interferers-$(CORNER)/spec/model_interferers/*/command.log; exit $$status

# each block's short benches at the crossings of process, supply, temperature and passives
CROSSINGS := slow_fast_passives,fast_low_supply,fast_slow_passives
crossings: all
	signoff sim benches/crossings.toml ampmod_op ampmod_ac ampmod_noise fvf_loop lpf_loop lpf_ripple \
	  tps_reach tps_loop comparator_dc limiter_delay startup --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	tclsh tests/run.tcl
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "pending:"; cat signoff/pending

clean:
	rm -rf build
