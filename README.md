# TROPA

TROPA is a two-range 2.4 GHz power amplifier for the radio of a wireless
microcontroller, built on SKY130. It delivers at least +9 dBm at 1 dB
compression into 50 ohm in the high range and a low range 4 to 8 dB lower for
short links. A common-source driver with resistive feedback runs from the
1.8 V rail at 4.5 mA, set from the reference by a pfet current source that is
also its load, and feeds sixteen capacitively coupled cascode cells on the
3.3 V rail. Each cell is an nfet_01v8 under an nfet_g5v0d10v5 whose gate sits
on a 0.15 pF capacitor to ground, so the cascode gate follows about 13 % of
the drain swing and spreads the voltage across both devices. Series-C,
shunt-L networks match the driver to the cells and the cells to 50 ohm, and
an elliptic low-pass section after the output match takes the second and
third harmonics below -30 dBc in the high range at its P1dB drive. A
replica-mirror bias sets the cell current
from a 50 uA reference. A ramp DAC (tropa_ramp) switches segments of the
driver's load and units of the replica's current, so that a burst rises and
falls over sixteen codes about 1.5 dB apart, and four feedback legs in the
driver lower its feedback resistance as its current falls, so that the input
match holds at every power step. The control block counts the
code up after en rises and down after it falls, one code every 4 clk cycles,
to a ceiling that the pwr pins select (codes 15, 11, 8 and 5). A drain over-voltage protection holds the
drain peak near 7.0 V at 3.6 V into a mismatched antenna by lowering the
driver's current, and takes nothing from it into 50 ohm. The output cell array, tropa_core, is drawn
in Magic and every amplifier figure is simulated on its extraction.

## Block diagram

```
                 vdd                                    vdd_pa
                  |                                        |
        current source and load (pfet)                    Lo (Q 10)
                  |                                        |
 rf_in --Cin--+--[M1]--+--Cs--+-- gate_a --[cells 0-7 ]--+-- drain --Co--+--Lt||Ct--+-- rf_out
              |Rf, legs|      |                          |               |          |
              +--/\/\--+      Li (Q 10)  Cb   Rb         |              C1         C3
                              |          +-- gate_b --[cells 8-15]      vss        vss
                           vbias_a    vbias_b, low-range shunt to vss
 iref ------------------> [ tropa_bias ] --- vcg (on vdd_pa), idrv, vbias_a, vbias_b
 iref, step1-15 ---------> [ tropa_ramp ] --> driver load segments, replica current
 step6_n, 9_n, 10_n, 12_n ---------------------> driver feedback legs
 drain peak -------------> [ tropa_ovp  ] --> current out of idrv above the threshold
 clk rst_n en range_lo
 pwr1 pwr0 --------------> [ tropa_ctrl ] --> bias_en, high_en, level lines step1-15, complements
```

| Block | Cell | View |
|---|---|---|
| Driver | tropa_drv | xschem/tropa_drv.sch |
| Interstage | tropa_ism | xschem/tropa_ism.sch |
| Unit cell | tropa_cell | xschem/tropa_cell.sch |
| Output cell array | tropa_core | spice/tropa_core.spice, drawn by layout/tropa_core.tcl |
| Output match | tropa_osm | xschem/tropa_osm.sch |
| Harmonic filter | tropa_hf | xschem/tropa_hf.sch |
| Bias | tropa_bias | xschem/tropa_bias.sch |
| Over-voltage protection | tropa_ovp | xschem/tropa_ovp.sch |
| Ramp DAC | tropa_ramp | xschem/tropa_ramp.sch |
| Control | tropa_ctrl | rtl/tropa_ctrl.sv, mapped to sky130_fd_sc_hd |
| RF top | tropa_rf | spice/tropa_rf.spice |
| Top | tropa | spice/tropa.spice |

Until the blocks other than tropa_core are drawn, tropa_rf carries estimated
wire loads (14 to 25 fF) on the nets between them, taken from the kit's
Magic capacitance rules and a floorplan's lengths that it states.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| rf_in | input | RF | 50 ohm input, DC-blocked inside |
| rf_out | output | RF | output into 50 ohm, DC-blocked inside |
| vdd_pa | supply | 3.0 to 3.6 V | output cells and the cascode-gate reference |
| vdd | supply | 1.62 to 1.98 V | driver, bias and control |
| vss | ground | | common ground and substrate |
| iref | input | 50 uA | reference current into the pin |
| clk | input | vdd logic | control clock, 32 MHz |
| rst_n | input | vdd logic | asynchronous reset, active low; the amplifier is off in reset |
| en | input | vdd logic | amplifier on when high, sampled on the rising edge of clk |
| range_lo | input | vdd logic | low range when high, sampled on the rising edge of clk |
| pwr1, pwr0 | input | vdd logic | ramp ceiling, code 15, 11, 8 or 5 for pwr 3, 2, 1 or 0, sampled on the rising edge of clk |

## Results

The tables' figures come from the clean-clone CI run of `.ci/run` on commit
6b13eeb (core and crossings SIGNOFF PASS, tropa SIGNOFF OPEN: every row met
but ovp_loop_settle, 271.8 ns at ss_hot against 200 ns, which signoff/pending
lists with its attempts, and every planted fault caught). The figures cover the
five locked corners (tt; ss_cold and ss_hot at 1.62 V and 3.0 V; ff_hot and
ff_cold at 1.98 V and 3.6 V) or at tt where the row says so. doc/notes.rst
sets each row against the last run before the over-voltage protection
(70bf149). tropa_core is simulated from its extraction
(capacitance only, Magic), and the driver, interstage, output match,
harmonic filter, bias, over-voltage protection and control block from their schematics (kit
transistors, res_high_po and cap_mim_m3_1, and inductors as an ideal L in
series with the resistance that gives a Q of 10 at 2.45 GHz). signoff labels
these runs "schematic" because most of their cells are. The model and logic
rows come from Icarus and from the OpenROAD flow. The worst corner is named.

| Row | Limit | Worst figure | Where | Bench |
|---|---|---|---|---|
| p1db_high | 9 dBm or more | 12.00 dBm | ss_hot | pcomp |
| p1db_high_mismatch | 9 dBm or more | 13.10 dBm | tt, 8 fixed-seed samples | pcomp |
| pae_at_p1db | 20 % or more | 27.3 % | ss_hot | pcomp |
| pae_at_p1db_stretch | 30 % (stretch) | 31.1 % | tt | pcomp |
| gain_high | 14 dB or more | 20.90 dB | ff_hot | sp |
| s11_high | -8 dB or less | -13.5 dB | ff_cold | sp |
| s11_low | -8 dB or less | -14.2 dB | ff_cold | sp |
| stability_k | above 1 | 3.54 | ff_cold | sp |
| stability_delta | below 1 | 0.906 | ff_cold | sp |
| low_range_drop | 4 to 8 dB | 4.99 to 6.63 dB | ff_cold, ss_hot | low |
| stress_thin_oxide | 1.95 V or less | 1.842 V in steady state into 50 ohm; missed by the control block's standard cells at rest and for a fraction of a cycle after a change from the low to the high range, both on signoff/pending | ff_hot at 3.6 V | stress |
| stress_thick_oxide | 5.5 V or less | 5.127 V | ff_cold at 3.6 V | stress |
| quiescent_power | 70 mW or less | 30.6 mW | tt | dc |
| bias_loop_stability | 20 % or less | 0.73 % | ff_cold | bias |
| bias_startup | 1000 ns or less | 75 ns | ss_hot | bias |
| main_function_typical | 14 dB or more | 22.9 dB | tt | tx |
| main_function | 14 dB or more | 21.3 dB | ff_hot | tx |
| model_agreement | 0.5 dB or less | 0.096 dB | ss_cold | model |
| logic_bench | no failure | 0 of 25,480 checks | | logic |
| logic_reset | no unknown output | 0 | | logic |
| logic_setup_slack | 0 ns or more | 18.84 ns | slow corner, 5 % derate | flow |
| logic_hold_slack | 0 ns or more | 0.098 ns | fast corner, 5 % derate | flow |
| logic_violations | none | 0 | | flow |

The project's own rows in that run, all met but one:

| Configuration | Row | Limit | Figure |
|---|---|---|---|
| tropa | driver_gm | 40 mS or more | 44.6 mS (ss_hot) |
| tropa | driver_current | within 10 % of its target | -7.1 to +7.4 % (ss_cold, ff_hot) |
| tropa | h2_dbc | -30 dBc or less | -32.5 dBc (ff_hot) |
| tropa | h3_dbc | -30 dBc or less | -32.0 dBc (ss_cold) |
| tropa | hf_loss | 0.4 dB or less | 0.395 dB (ss corners, MIM high) |
| tropa | model_overdrive | 0.5 dB or less | 0.085 dB (ff_cold) |
| tropa | model_low_range | 0.5 dB or less | 0.020 dB (ff_cold) |
| tropa | model_vdd_current, model_vdd_pa_current | 5 % or less | 0.41 % (ff_cold), 2.5 % (ss_cold) |
| tropa | model_vdd_current_low, model_vdd_pa_current_low | 5 % or less | 3.0 % (ff_cold), 2.2 % (ss_cold) |
| tropa | range_current_ratio | 1.8 to 2.2 | 1.86 to 1.93 (ss_cold, ff_hot) |
| tropa | ovp_idle_staircase | 1.0 uA or less | 0.98 uA (ff_cold) |
| tropa | ovp_idle_stress | 0.5 uA or less | 0.40 uA (ff_cold at 3.6 V) |
| tropa | ovp_idle | 0.5 uA or less | 0.076 uA (ff_hot) |
| tropa | ovp_quiescent | 100 uA or less | 54.6 uA (ff_cold) |
| tropa | ovp_loop_overshoot | 20 % or less | 1.9 % (ff_cold at 3.6 V) |
| tropa | ovp_loop_settle | 200 ns or less | missed: 271.8 ns (ss_hot at 3.6 V), on signoff/pending |
| tropa | ramp_settle_ns | 100 ns or less | 67.3 ns (ss_cold) |
| tropa | ramp_span_db | 25 dB or more | 36.1 dB (ff_hot) |
| tropa | ramp_step_db | 3 dB or less | 2.26 dB (ff_hot, codes 6 and 7) |
| tropa | ramp_falls | none | 0 |
| tropa | model_ramp | 0.5 dB or less | 0.185 dB (ff_cold) |
| tropa | vswr_thin_oxide | 1.95 V or less | 1.938 V (ff_hot at 3.6 V) |
| tropa | vswr_thick_oxide | 5.5 V or less | 5.463 V (ss_cold at 3.6 V) |
| tropa | logic_gate_bench | no failure | 0 of 25,480 checks, routed netlist |
| tropa | logic_gate_reset | no unknown output | 0, routed netlist |
| tropa | ctrl_sequence | no output off its level | 0 of 71 checks, cells in transistors (tt) |
| tropa | ctrl_sequence_evt | no output off its level | 0 of 71 checks, XSPICE view (tt) |
| crossings | p1db_crossing | 9 dBm or more | 11.50 dBm (ss_hot, passives low) |
| crossings | pae_crossing | 20 % or more | 26.4 % (ss_hot, passives low) |
| crossings | low_range_drop_crossing | 4 to 8 dB | 7.00 dB (ff_hot, passives high) |
| crossings | h2_dbc_crossing | -30 dBc or less | -32.7 dBc (ss_hot, passives low) |
| crossings | h3_dbc_crossing | -30 dBc or less | -32.8 dBc (ss_cold, passives low) |
| crossings | ovp_idle_staircase_crossing | 1.0 uA or less | 0.57 uA (ff_cold, passives high) |
| core | drain_capacitance | 390 to 475 fF | 421 to 443 fF (extracted) |
| core | drain_to_gate_a, drain_to_gate_b | 2 fF or less | 1.71 fF (extracted, ss_hot) |

Of the amplifier's 50 ohm rows the protection's idle current over the
staircase keeps the least margin (0.98 uA at ff_cold against 1.0 uA), and
the vswr rows keep 12 mV (thin oxide, ff_hot) and 37 mV (thick oxide,
ss_cold). The thin-oxide row in 50 ohm keeps 0.108 V at ff_hot, short of the
0.15 V aimed for, after three attempts recorded in doc/notes.rst.

The drawn core is 12,724 um2 (signoff's LVS figure tropa_core.area_um2),
clean in DRC and matched in LVS. Six planted faults are listed: a dropped
digit in the output match's capacitor (on gain_high), the interstage's
switch wired to high_en instead of high_en_n (on low_range_drop_crossing,
caught in that run), a copied reset line that leaves the range register out
of reset (on logic_reset), a ramp-down that releases bias_en one code early
(on logic_bench), a swap of the protection's integrator inputs (on ovp_idle)
and a drain strap left off the manifold (by LVS, caught in that run). All six were caught in that run (four in the tropa configuration, one in crossings, the LVS fault in core).
A range change settles within 50 ns at
every corner (the bias bench's range_settle_ns), the tx bench checks each of
its windows for settling, and no ngspice log of that run holds "Transient
op", "stepping failed" or "singular matrix".

The stress and vswr rows read every MOS of tropa_rf in both ranges, each
against its own oxide's limit: nfet_01v8 and nfet_01v8_lvt, the thin pfets
(the driver's pfet_01v8_lvt current source, the ramp DAC's passes and the
protection's mirrors and valve) and the thick nfet_g5v0d10v5 and pfet_g5v0d10v5. They do not read
the control block's standard cells, and the thin-oxide row is missed there:
the cells' off nfet_01v8 devices hold the whole vdd at rest, 1.98 V at the
fast corners against 1.95 V. No RF reaches those cells, and the kit's
standard-cell netlists carry no junction areas. The row is also missed just
after a change from the low to the high range into 50 ohm at 3.6 V and 3 dB
beyond the P1dB drive: gate_b takes its RF swing through Cb before vbias_b
has risen, and group B's lower devices pass 1.95 V gate to drain for a
fraction of a cycle. Both cases stand on signoff/pending.

Into a 3:1 load at 3.6 V, 3 dB beyond the P1dB drive, the protection holds
the thick oxide at or below 5.42 V (ff_cold) at every phase, both ranges and
the five corners, where without it the peak reached 6.03 V (tt) and 6.48 V
(ff_cold) at 45 degrees; the thin oxide stays at or below 1.927 V (ff_hot,
270 degrees, where the protection rests). CI runs each corner's worst phases,
found by the eight-phase sweep (doc/notes.rst), inside the stress command.
The protection does not limit the peak from the first cycle: a burst that
starts into the mismatch holds the thick oxide above 5.5 V for 49 to 127 ns
(up to 6.41 V, ff_cold), and a range change from low to high does much the
same and lifts the thin oxide of group B's lower devices past 1.95 V for a
few ns; the datasheet's Ruggedness section gives the figures and their
runs.

The datasheet, doc/datasheet.rst, gives every figure at each of the five
corners, both ranges, the harmonics, the quiescent power, the stress margins,
the area, the model and the control block's flow, with the run behind each
figure.

## Commands

The sign-off tool `signoff` must be installed (it is not part of this
repository). Its last line is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | builds everything and runs the compression (pcomp) and S-parameter (sp) benches at tt |
| `make check` | builds everything from source, runs the Python tests and then `signoff run` on signoff/core.toml, signoff/crossings.toml and signoff/tropa.toml side by side, printing each run's output whole, its verdict last, as it ends |
| `make picture` | redraws doc/tropa_core.png from the built layout |
| `make cgsweep` | Cg of the unit cell against P1dB, PAE, both stress peaks and the cascode-gate coupling, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI |
| `make mismatch` | eight fixed-seed mismatch samples of the bias and sp benches at tt, outside CI |
| `make loadpull` | load-pull of the extracted core at tt and at ss with 3.0 V, outside CI |
| `make flow` | the control block through the stock OpenROAD flow, with its bench on the routed netlist |
| `make plots` | the datasheet's drive, S-parameter and Cg sweep plots from fresh runs (the Cg table from `make cgsweep`) |
| `make model-record` | the model's long record at tt and ss_hot with parameters from the model bench, its datasheet plot and its ramp envelope at tt (doc/plot_ramp.png) |
| `make ramp-sweep` | the model bench with all sixteen ramp codes at the five corners, one table of the output at each code and corner (build/ramp-sweep/ramp_sweep.csv) and one of the model's error at each code when it is fitted at CI's codes alone (ramp_model.csv), outside CI; RAMP_JOBS sets how many corners run side by side |
| `make stress-codes` | the stress command's high-range runs at every ramp code, five corners, and one table of their peaks (build/stress-codes/stress_codes.csv), outside CI |
| `make vswr-sweep` | the vswr bench at all eight phases of the 3:1 load, both ranges, at the five corners, and one table of its peaks and powers (build/vswr-sweep/vswr_sweep.csv), outside CI |
| `make vswr-change` | a range change from low to high into the 3:1 load at 0 and 45 degrees, at the five corners, with how long and how far the cycles after it pass the stress limits, outside CI |

The build needs xschem, ngspice, Yosys, Magic, Netgen, KLayout, Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, and the sky130A
PDK under $PDK_ROOT, and Python 3 with numpy, scipy, scikit-rf and pytest
(matplotlib too for the plots).
CI runs `.ci/run`, which installs the Python packages and calls `make
check`. On a clean clone with an empty HOME and 8 cores the run of 01d2586
took 1,794 s (29 min 54 s) and exited 0. The runs of df798ad and 6b13eeb,
with the same benches but for two power figures of the ctrl bench, took
1,744 s and 1,637 s. The budget of 30 minutes holds, but only just: the same
work varies by about 3 minutes from run to run on this machine. The dc and tx benches run the control block's
mapped netlist as XSPICE logic, cell for cell (rtl/evt_view.py), and the ctrl
bench checks its sequence on that view and on the cells in transistors
(doc/notes.rst, The control block as XSPICE logic in dc and tx).

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| layout/ | the Magic script of tropa_core and the script of its picture |
| spice/ | tropa_core, tropa_rf and tropa |
| rtl/ | control logic, its Yosys mapping and rtl/evt_view.py, which writes the mapped netlist as XSPICE logic for the dc and tx benches (generated in the build) |
| model/ | the real-number SystemVerilog model |
| flow/ | the OpenROAD flow set-up of the control block |
| benches/ | ngspice decks, the stress, vswr, model, logic and flow commands, their SystemVerilog testbenches, the Cg sweep and the load-pull script |
| measure/ | the Python measurement package used by the benches |
| tests/ | tests of the measurement package, and the planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the plots and their scripts (doc/plots/) |
