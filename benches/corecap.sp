TROPA output core alone at its operating point, drain capacitance and drain-to-gate coupling at 2.45 GHz
.include ../build/xschem/tropa_cell.spice
.include ../spice/tropa_core.spice

.param vdd=1.8 vdd_pa=3.3

* every port held by an ideal source, so each current is a short-circuit admittance
vdrain drain 0 dc {vdd_pa} ac 1
vgate_a gate_a 0 dc 0.78
vgate_b gate_b 0 dc 0.78
vcg vcg 0 dc 2.2
xdut gate_a gate_b drain vcg 0 tropa_core

* the sixteen cells alone, with no manifold, at the same bias
* subtracting them leaves what the drawn core adds
vcells_drain cells_drain 0 dc {vdd_pa} ac 1
vcells_gate_a cells_gate_a 0 dc 0.78
vcells_gate_b cells_gate_b 0 dc 0.78
vcells_cg cells_vcg 0 dc 2.2
xa0 cells_drain cells_gate_a cells_vcg 0 tropa_cell
xa1 cells_drain cells_gate_a cells_vcg 0 tropa_cell
xa2 cells_drain cells_gate_a cells_vcg 0 tropa_cell
xa3 cells_drain cells_gate_a cells_vcg 0 tropa_cell
xa4 cells_drain cells_gate_a cells_vcg 0 tropa_cell
xa5 cells_drain cells_gate_a cells_vcg 0 tropa_cell
xa6 cells_drain cells_gate_a cells_vcg 0 tropa_cell
xa7 cells_drain cells_gate_a cells_vcg 0 tropa_cell
xb0 cells_drain cells_gate_b cells_vcg 0 tropa_cell
xb1 cells_drain cells_gate_b cells_vcg 0 tropa_cell
xb2 cells_drain cells_gate_b cells_vcg 0 tropa_cell
xb3 cells_drain cells_gate_b cells_vcg 0 tropa_cell
xb4 cells_drain cells_gate_b cells_vcg 0 tropa_cell
xb5 cells_drain cells_gate_b cells_vcg 0 tropa_cell
xb6 cells_drain cells_gate_b cells_vcg 0 tropa_cell
xb7 cells_drain cells_gate_b cells_vcg 0 tropa_cell

.control
set num_threads=1
save i(vdrain) i(vgate_a) i(vgate_b) i(vcells_drain) i(vcells_gate_a) i(vcells_gate_b)
ac lin 1 2.45g 2.45g
let omega = 2*pi*2.45e9
let drain_ff = -imag(i(vdrain))/omega*1e15
let drain_gate_a_ff = imag(i(vgate_a))/omega*1e15
let drain_gate_b_ff = imag(i(vgate_b))/omega*1e15
let cells_drain_ff = -imag(i(vcells_drain))/omega*1e15
let cells_gate_a_ff = imag(i(vcells_gate_a))/omega*1e15
let cells_gate_b_ff = imag(i(vcells_gate_b))/omega*1e15
let layout_drain_ff = drain_ff - cells_drain_ff
let layout_gate_a_ff = drain_gate_a_ff - cells_gate_a_ff
let layout_gate_b_ff = drain_gate_b_ff - cells_gate_b_ff
print drain_ff drain_gate_a_ff drain_gate_b_ff
print cells_drain_ff cells_gate_a_ff cells_gate_b_ff
print layout_drain_ff layout_gate_a_ff layout_gate_b_ff
.endc

.end
