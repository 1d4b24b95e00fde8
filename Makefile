XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := tropa_drv tropa_ism tropa_cell tropa_osm tropa_hf tropa_bias tropa_ovp tropa_ramp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/tropa.toml
comma := ,
space := $(subst ,, )

.PHONY: all netlists ctrl kit layout picture sim check test signoff clean loadpull cgsweep crossings mismatch plots flow model-record ramp-sweep stress-codes vswr-sweep vswr-change signoff-core signoff-crossings signoff-tropa

all: netlists ctrl kit layout

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; they are restored so that plain ngspice runs see the cell
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	$(KIT_CHECK)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.raw.spice > $@
	@rm -f build/xschem/$*.raw.spice

# the kit is found through PDK_ROOT alone, and the decks include the standard cells through this file
KIT_CHECK = @test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT must name the folder that holds sky130A"; exit 1; }

kit:
	$(KIT_CHECK)
	@mkdir -p build/kit
	echo ".include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > build/kit/sky130_fd_sc_hd.spice

ctrl: build/rtl/tropa_ctrl.spice build/rtl/tropa_ctrl_evt.spice

build/rtl/tropa_ctrl.spice: rtl/tropa_ctrl.sv rtl/synth.ys rtl/map_sky130_hd.tcl
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -s rtl/synth.ys

# the same netlist, cell for cell, as XSPICE logic from the kit's Liberty, for the whole-amplifier transients
HD_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
build/rtl/tropa_ctrl_evt.spice: build/rtl/tropa_ctrl.spice rtl/evt_view.py
	$(KIT_CHECK)
	python3 rtl/evt_view.py $< $(HD_LIBERTY) $(HD_SPICE) $@

layout: build/layout/tropa_core.gds build/layout/tropa_core.spice

# magic does not fail on a script error, so the GDS written on the script's last line is the proof of a good run
build/layout/tropa_core.gds: layout/tropa_core.tcl
	$(KIT_CHECK)
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tropa_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { cat build/layout/magic.log; exit 1; }

# LVS schematic: the array with its unit cell
build/layout/tropa_core.spice: build/xschem/tropa_cell.spice spice/tropa_core.spice
	@mkdir -p build/layout
	cat $^ > $@

# committed picture of the drawn core
picture: build/layout/tropa_core.gds
	$(KIT_CHECK)
	$${PYTHON_EXE:-python3} layout/snapshot.py $< doc/tropa_core.png

sim: all
	signoff sim $(CONFIG) pcomp sp --corner tt

test:
	python3 -m pytest -q tests

# the three configurations side by side, each with its own folder under build/signoff; each run extracts the core
# itself, so none waits for another, and -O prints each run's output whole, its verdict last, as it ends
SIGNOFF_RUNS := signoff-core signoff-crossings signoff-tropa
signoff: all
	$(MAKE) --no-print-directory -j3 -O $(SIGNOFF_RUNS)

signoff-core: all
	signoff run signoff/core.toml

signoff-crossings: all
	signoff run signoff/crossings.toml

signoff-tropa: all
	signoff run $(CONFIG)

check: all test signoff

clean:
	rm -rf build

# outside CI: load-pull of the extracted core at tt and at ss with 3.0 V
loadpull: all
	signoff extract signoff/core.toml tropa_core --out build/signoff/extract
	python3 benches/loadpull.py --out build/loadpull

# outside CI: Cg of the unit cell against P1dB, PAE, both stress peaks and the cascode-gate coupling
cgsweep: all
	python3 benches/cgsweep.py --out build/cgsweep

# outside CI: each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_hot_rclow,ss_cold_rclow,ff_hot_rchigh,ff_cold_rchigh,tt_rchigh,tt_rclow,ff_hot_lowsupply
crossings: all
	signoff sim signoff/crossings.toml drv bias sp pcomp low dc --corner $(CROSSINGS) --samples 0 --out build/crossings

# outside CI: eight fixed-seed mismatch samples of the bias and small-signal benches at tt
mismatch: all
	signoff sim $(CONFIG) bias sp --corner tt --samples 8 --out build/mismatch

# outside CI: the datasheet's plots from their own runs; the Cg sweep is plotted from the last make cgsweep, which takes about 25 minutes
plots: all
	python3 doc/plots/cgsweep.py build/cgsweep/cgsweep.csv --out doc/plot_cgsweep.png
	signoff sim $(CONFIG) pcomp low --corner tt,ss_hot --samples 0 -j 2 --out build/plots/drive
	python3 doc/plots/drive.py build/plots/drive --corners tt,ss_hot --out doc/plot_drive.png
	signoff sim $(CONFIG) sp --corner tt,ff_cold --samples 0 -j 2 --out build/plots/sparameters
	python3 doc/plots/sparameters.py build/plots/sparameters --corners tt,ff_cold --out doc/plot_sparameters.png

# the control block through the stock OpenROAD flow, then its bench on the routed netlist
flow:
	signoff sim $(CONFIG) flow --out build/flow

# outside CI: the model's long record at tt and ss_hot, with parameters from the model bench, its datasheet curves,
# and its ramp envelope up and down at tt at the P1dB drive
model-record: all
	python3 benches/model_record.py --out build/model/record --corners tt,ss_hot --picture doc/plot_model.png --ramp-corner tt --ramp-picture doc/plot_ramp.png

# outside CI: the model bench with all sixteen ramp codes at the five corners, and one table of the whole amplifier's
# output against code and corner at each corner's P1dB drive (build/ramp-sweep/ramp_sweep.csv), with the model's error
# at every code when it is fitted at CI's codes alone (ramp_model.csv). The tables refuse a corner whose log lacks
# a code, so signoff's verdict on the rows does not stop them. RAMP_JOBS=5 runs the corners side by side
RAMP_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold
RAMP_JOBS ?= 1
ramp-sweep: all
	rm -rf build/ramp-sweep
	RAMP_CODES=all signoff sim $(CONFIG) model --corner $(RAMP_CORNERS) --samples 0 -j $(RAMP_JOBS) --out build/ramp-sweep || true
	python3 benches/ramp_table.py build/ramp-sweep --corners $(RAMP_CORNERS) --codes all --out build/ramp-sweep/ramp_sweep.csv \
	  --model-out build/ramp-sweep/ramp_model.csv

# outside CI: the stress command's 50 ohm runs at every ramp code at the five corners, 3.6 V, and one table of both
# peaks against code and corner (build/stress-codes/stress_codes.csv). STRESS_MISMATCH=off leaves out the 3:1 runs,
# which would take a corner past signoff's 30-minute time-out; without them a corner takes about 18 minutes on one
# core. The vswr rows then have no figure and fail, so the table refuses a corner whose log lacks a code rather
# than follow signoff's verdict. STRESS_JOBS=5 runs the corners side by side
STRESS_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold
STRESS_JOBS ?= 1
stress-codes: all
	rm -rf build/stress-codes
	STRESS_CODES=all STRESS_MISMATCH=off signoff sim $(CONFIG) stress --corner $(STRESS_CORNERS) --at vdd_pa=3.6 --samples 0 -j $(STRESS_JOBS) --out build/stress-codes || true
	python3 benches/stress_table.py build/stress-codes --corners $(STRESS_CORNERS) --out build/stress-codes/stress_codes.csv

# outside CI: all eight phases of the 3:1 load in both ranges at the five corners, and one table of their peaks and
# powers (build/vswr-sweep/vswr_sweep.csv). The bench takes its phases from VSWR_PHASES; each group of two phases
# is one signoff sim, so that no corner's command outlasts signoff's 30-minute time-out, and the table refuses any
# run that no group's log measured, so signoff's verdict on the rows does not stop it. With the bench's 700-cycle
# runs a corner takes about 55 minutes on one core; VSWR_JOBS=5 runs the corners side by side
VSWR_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold
VSWR_SWEEP_GROUPS := 0,45 90,135 180,225 270,315
VSWR_JOBS ?= 1
vswr-sweep: all
	rm -rf build/vswr-sweep
	for group in $(VSWR_SWEEP_GROUPS); do \
	  VSWR_PHASES=$$group signoff sim $(CONFIG) vswr --corner $(VSWR_CORNERS) --at vdd_pa=3.6 -j $(VSWR_JOBS) --out build/vswr-sweep/p$$(echo $$group | tr , _) || true; \
	done
	python3 benches/vswr_table.py build/vswr-sweep/p* --corners $(VSWR_CORNERS) --phases $(subst $(space),$(comma),$(VSWR_SWEEP_GROUPS)) --out build/vswr-sweep/vswr_sweep.csv

# outside CI: a range change from low to high into 3:1 after 200 cycles, at the high range's worst phases, the five
# corners one after another (VSWR_JOBS=5 side by side); each run prints how long and how far past the rows' limits the cycles after the change go
VSWR_CHANGE_PHASES := 0,45
vswr-change: all
	VSWR_PHASES=$(VSWR_CHANGE_PHASES) VSWR_CHANGE_AT=200 VSWR_CYCLES=900 signoff sim $(CONFIG) vswr --corner $(VSWR_CORNERS) --at vdd_pa=3.6 -j $(VSWR_JOBS) --out build/vswr-change
