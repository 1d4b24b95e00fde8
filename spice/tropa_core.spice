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

* estimated manifold loads until the core is drawn
* drain: metal 4 over the two rows of eight, about 400 um by 4 um above a vss strip
cdrain drain vss 40f
* gates: metal 3 combs, about 250 um each on the thin-device side
cgate_a gate_a vss 15f
cgate_b gate_b vss 15f
cvcg vcg vss 10f
* drain-to-gate coupling across the vss strip, 2 fF in all
cdga drain gate_a 1f
cdgb drain gate_b 1f

.ends tropa_core
