PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := tropa_drv tropa_ism tropa_cell tropa_osm tropa_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/tropa.toml

.PHONY: all netlists ctrl sim check test signoff clean loadpull

all: netlists ctrl

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; they are restored so that plain ngspice runs see the cell
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.raw.spice > $@
	@rm -f build/xschem/$*.raw.spice

ctrl: build/rtl/tropa_ctrl.spice

build/rtl/tropa_ctrl.spice: rtl/tropa_ctrl.sv rtl/synth.ys rtl/map_sky130_hd.tcl
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -s rtl/synth.ys

sim: all
	signoff sim $(CONFIG) pcomp sp --corner tt

test:
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

check: all test signoff

clean:
	rm -rf build

# outside CI: load-pull of the core at tt and at ss with 3.0 V
loadpull: build/xschem/tropa_cell.spice build/xschem/tropa_bias.spice
	python3 benches/loadpull.py --out build/loadpull
