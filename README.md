# TROPA

TROPA is a two-range 2.4 GHz power amplifier for the radio of a wireless
microcontroller, built on SKY130. It delivers at least +9 dBm at 1 dB
compression into 50 ohm in the high range and a low range 4 to 8 dB lower for
short links. A common-source driver with resistive feedback runs from the
1.8 V rail and feeds sixteen capacitively coupled cascode cells on the 3.3 V
rail. Each cell is an nfet_01v8 under an nfet_g5v0d10v5 whose gate sits on a
series capacitor to ground, so the cascode gate follows the drain swing and
spreads the voltage across both devices. Series-C, shunt-L networks match
the driver to the cells and the cells to 50 ohm, a replica-mirror bias sets
the cell current from a 50 uA reference, and a small registered control
block turns the enable and range pins into bias enables.

## Block diagram

```
                 vdd                                    vdd_pa
                  |                                        |
               header (pfet)                              Lo (Q 10)
                 RL                                        |
 rf_in --Cin--+--[M1]--+--Cs--+-- gate_a --[cells 0-7 ]--+-- drain --Co-- rf_out
              |   Rf   |      |                          |
              +--/\/\--+      Li (Q 10)  Cb   Rb         |
                              |          +-- gate_b --[cells 8-15]
                           vbias_a    vbias_b, low-range shunt to vss
 iref ------------------> [ tropa_bias ] --- vcg (on vdd_pa)
 clk rst_n en range_lo --> [ tropa_ctrl ] --> bias_en, high_en and complements
```

| Block | Cell | View |
|---|---|---|
| Driver | tropa_drv | xschem/tropa_drv.sch |
| Interstage | tropa_ism | xschem/tropa_ism.sch |
| Unit cell | tropa_cell | xschem/tropa_cell.sch |
| Output cell array | tropa_core | spice/tropa_core.spice |
| Output match | tropa_osm | xschem/tropa_osm.sch |
| Bias | tropa_bias | xschem/tropa_bias.sch |
| Control | tropa_ctrl | rtl/tropa_ctrl.sv, mapped to sky130_fd_sc_hd |
| RF top | tropa_rf | spice/tropa_rf.spice |
| Top | tropa | spice/tropa.spice |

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

## Results

Every figure below is from the schematic (kit transistors, res_high_po and
cap_mim_m3_1, ideal inductors with Q = 10, and estimated manifold loads in
tropa_core), not from an extracted layout, because the core is not drawn yet.
All come from one whole `signoff run signoff/tropa.toml` on a clean clone
(the CI run), over the five locked corners (tt; ss_cold and ss_hot at
1.62 V and 3.0 V; ff_hot and ff_cold at 1.98 V and 3.6 V) or at tt where the
row says so. The worst corner is named.

| Row | Limit | Worst figure | Where | Bench |
|---|---|---|---|---|
| p1db_high | 9 dBm or more | 11.64 dBm | ss_hot | pcomp |
| p1db_high_mismatch | 9 dBm or more | 13.00 dBm | tt, 8 fixed-seed samples | pcomp |
| pae_at_p1db | 20 % or more | 26.1 % | ff_hot | pcomp |
| pae_at_p1db_stretch | 30 % (stretch) | 30.5 % | tt | pcomp |
| gain_high | 14 dB or more | 22.4 dB | ss_hot | sp |
| s11_high | -8 dB or less | -9.6 dB | ss_hot | sp |
| s11_low | -8 dB or less | -9.4 dB | ff_cold | sp |
| stability_k | above 1 | 5.1 | ff_cold | sp |
| stability_delta | below 1 | 0.92 | ff_cold | sp |
| low_range_drop | 4 to 8 dB | 7.1 dB (least 6.1 dB) | ss_cold | low |
| stress_thin_oxide | 1.95 V or less | 1.78 V | ss_hot at 3.6 V | stress |
| stress_thick_oxide | 5.5 V or less | 5.14 V | ff_cold at 3.6 V | stress |
| quiescent_power | 70 mW or less | 37.4 mW | tt | dc |
| main_function_typical | 14 dB or more | 24.7 dB | tt | tx |
| main_function | 14 dB or more | 22.3 dB | ss_hot | tx |

The stress rows cover every nfet_01v8, nfet_g5v0d10v5 and pfet_g5v0d10v5 of
tropa_rf in both ranges. They do not cover the control block's standard
cells, whose nfet_01v8 devices hold the whole vdd (1.98 V at the fast
corners) at rest. No RF reaches those cells, and the kit's standard-cell
netlists carry no junction areas.

Rows still open are listed in signoff/pending with their reasons: the model,
the control block's bench and flow, the drawn core and the planted faults are
not built yet.

## Commands

The sign-off tool `signoff` must be installed (it is not part of this
repository). Its last line is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and runs the main job at tt: the compression (pcomp) and S-parameter (sp) benches |
| `make check` | builds everything from source, runs the Python tests and then `signoff run signoff/tropa.toml` over every row and corner |
| `make loadpull` | load-pull of tropa_core at tt and at ss with 3.0 V, outside CI |

The build needs xschem, ngspice, Yosys and the sky130A PDK under $PDK_ROOT,
and Python 3 with numpy, scikit-rf and pytest. CI runs `.ci/run`, which
installs the Python packages and calls `make check`. On a clean clone with 8
cores the whole of it took 4.7 and 6.2 minutes in two runs, of which the spec
check took 269 and 353 seconds.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | tropa_core, tropa_rf and tropa |
| rtl/ | control logic and its Yosys mapping |
| benches/ | ngspice decks, the stress command and the load-pull script |
| measure/ | the Python measurement package used by the benches |
| tests/ | tests of the measurement package |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
