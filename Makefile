XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

export PDK := ihp-sg13g2

LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists controller layout layout-plot check-env test sensor conversion fit leakage packet flow crossings crossings-model datasheet-plots clean
.DELETE_ON_ERROR:

all: netlists controller layout

check-env:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: no xschemrc at $(XSCHEMRC)" >&2; exit 1; }
	@for tool in xschem ngspice iverilog magic klayout; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; done

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so an empty or device-free netlist is an error here
build/netlist/%.spice: cells/%.sch cells/%.sym | check-env
	@mkdir -p $(@D) build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $*" >&2; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }
	@grep -qiE '^x' $@ || { echo "error: $@ has no devices" >&2; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "error: $@ names a missing symbol" >&2; rm -f $@; exit 1; }

layout: $(LAYOUTS:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl layout/lib/wiring.tcl | check-env
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@ || { echo "error: magic wrote no $@" >&2; exit 1; }

build/layout/%.gds: build/layout/%.mag
	cd $(@D) && printf 'load %s\ngds write %s\nquit -noprompt\n' $* $* | magic -dnull -noconsole -rcfile $(MAGICRC) >/dev/null
	@test -s $@ || { echo "error: magic wrote no $@" >&2; exit 1; }

# picture of the drawn core of integrator 1, committed with this target as its generator
DRAWN := ota cmfb sw1 caps1
layout-plot: $(DRAWN:%=build/layout/%.gds)
	$${PYTHON_EXE:-python3} layout/render.py $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
	  doc/integrator1_layout.png $^

controller: build/ardtherm_ctrl.vvp

build/ardtherm_ctrl.vvp: rtl/ardtherm_ctrl.sv | check-env
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# one conversion of the whole circuit at typical
sensor: all
	signoff sim signoff/ardtherm.toml sensor --corner tt

# T = f(X), fitted once at typical and committed with this target as its generator
fit: all
	signoff sim signoff/ardtherm.toml fit --corner tt
	cp build/signoff/ardtherm.sim.fit/spec/fit/tt/temperature_fit.json model/temperature_fit.json

# dVBE with and without the switches attached, at the hot corner
leakage: all
	signoff sim signoff/ardtherm.toml leakage --corner fast_hot

# one VBE and one dVBE step of integrator 1
packet: all
	signoff sim signoff/ardtherm.toml packet --corner tt

# ardtherm_ctrl through the kit's OpenROAD flow to the routed layout, under build/flow
flow:
	signoff sim signoff/ardtherm.toml flow --corner tt

# the error model at the crossing of wcs HBT against bcs passives, outside CI; writes doc/crossings_model.rst
crossings-model: all
	$(PYTHON) benches/crossings.py model 4

# one full 2048-clock conversion of the whole circuit at typical against the model, outside CI (hours of CPU)
conversion: all
	signoff sim conversion/conversion.toml conversion --corner tt

# the datasheet's transfer and error plot from model runs at the three corners, committed with this target
# as its generator; needs matplotlib
datasheet-plots: all
	signoff sim signoff/ardtherm.toml model --corner tt,slow_cold,fast_hot --samples 8
	$(PYTHON) benches/datasheet_plots.py build/signoff/ardtherm.sim.model/spec/model doc/temperature_error.png

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.rst
crossings: all
	$(PYTHON) benches/crossings.py 4

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/integrator1.toml
	signoff run signoff/ardtherm.toml

clean:
	rm -rf build
