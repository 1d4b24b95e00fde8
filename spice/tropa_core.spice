* tropa_core, the output cell array

.subckt tropa_core gate_a gate_b drain vcg vss

* group A, on in both ranges
x0 drain gate_a vcg vss tropa_cell
x1 drain gate_a vcg vss tropa_cell
x2 drain gate_a vcg vss tropa_cell
x3 drain gate_a vcg vss tropa_cell
x4 drain gate_a vcg vss tropa_cell
x5 drain gate_a vcg vss tropa_cell
x6 drain gate_a vcg vss tropa_cell
x7 drain gate_a vcg vss tropa_cell

* group B, high range only
x8 drain gate_b vcg vss tropa_cell
x9 drain gate_b vcg vss tropa_cell
x10 drain gate_b vcg vss tropa_cell
x11 drain gate_b vcg vss tropa_cell
x12 drain gate_b vcg vss tropa_cell
x13 drain gate_b vcg vss tropa_cell
x14 drain gate_b vcg vss tropa_cell
x15 drain gate_b vcg vss tropa_cell

.ends tropa_core
