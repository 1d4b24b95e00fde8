Design notes
============

Design failures met while building TROPA, each with its cause and its fix,
and the runs behind the choices that the benches do not show. Each section
says whether its figures come from the schematic or from the extracted core.
The sections up to the load-pull are from the first circuit, on the
schematic with estimated wire loads.

Driver current came out at 2.9 mA
---------------------------------

The first driver took RL and Rf from the sheet resistance of res_high_po
alone. The kit's model adds about 73 ohm of contact and head resistance to a
5.73 um wide resistor and 144 ohm to a 2.85 um one, so RL came out near
340 ohm and the driver ran at 2.9 mA instead of 4.5 mA. Both resistors are
now 5.73 um wide, sized from R = 73 + 56.6 L ohm (L in um), which was read
off two lengths in an operating-point run at tt.

Early, soft compression
-----------------------

The first complete chain (interstage with Li = 9 nH and Cs = 1 pF, cells of
16 um, quiescent bias near 50 uA a finger) compressed by 1 dB at only
5.8 dBm of output at tt, with an ideal bias standing in for tropa_bias.
Stage by stage, the driver lost 1 dB of gain at -8 dBm of drive and the
cells lost 0.7 dB at a gate swing of 0.23 V. The driver's drain sits at its
own gate voltage (about 0.85 V), so it cannot swing much below 0.5 V, and
the interstage hardly stepped its load up (gate_a over drv_out was 1.1).

The fix had three parts:

- the lower device of each cell was doubled to 32 um so that the cells need
  less gate swing;
- the cells run deeper in class AB (about 12.5 uA/um quiescent), whose gain
  expansion offsets the driver's compression;
- the interstage was retuned to Li = 4.5 nH and Cs = 0.55 pF, which steps
  the driver's load up to the gates and leaves the driver far from its own
  swing limit.

With an ideal bias at vbias 0.74 V and vcg 2.2 V this gave 20.1 dB of gain,
13.5 dBm P1dB and 34.7 % PAE at tt in the compression bench.

Low-range drop of 12 dB
-----------------------

With Cb = 0.55 pF the low range lost 12 dB of small-signal gain against the
high range. Shorting gate_b to vss puts all of Cb across gate_a, and the
interstage then falls far off its resonance. The drop follows Cb closely
(3.4 dB at 0.34 pF, 6.4 dB at 0.51 pF with Li = 4 nH), so Cb was set to
0.46 pF for a drop near 5.5 dB, and Li was tuned between the two states.

ngspice refuses expressions in a B-source pwl
---------------------------------------------

ngspice 45 accepts only literal points in pwl() inside a B-source. The drive
staircase is therefore a PWL voltage source (the envelope) multiplied by the
carrier in a B-source.

Idle cells of the low range over 1.95 V
---------------------------------------

In the low range cells 8 to 15 have their gates at vss while their cascode
gates stay on vcg, so their mid nodes float up to vcg less a subthreshold
gate-source voltage. With the bias holding the mid-node target at 1.0 V, the
stress bench at ss_hot and 3.6 V found 2.05 V gate to drain on the lower
device of cell 13 (the log names xdut.xcore.x13.xm1). Lowering the target to
0.7 V in both ranges cleared it (1.75 V) but cost 1.4 dB of P1dB at tt and
left 7.1 dBm at ss_hot. The bias now switches a second res_high_po across
the mid-node reference in the low range only, so vcg drops by about 0.3 V
when the range is low and the high range keeps its headroom. That resistor
was later replaced by a wide thin diode (M23 in tropa_bias, switched in by
the thick device M24), so that no resistor corner reaches the low-range
target either. The worst thin-oxide peak is now 1.78 V (ss_hot, 3.6 V).

P1dB of 7.6 dBm at ss_hot
-------------------------

With the real bias in place every corner but ss_hot met the compression
rows, and ss_hot gave 7.6 dBm and 15 % PAE. At 1.62 V and 85 C the driver's
drain sits lower and its gain compresses first. The driver was widened from
160 um to 320 um of nfet_01v8 and RL cut from 130 to 90 ohm (Rf 158 ohm,
header 120 um), which gives 11.6 dBm and 26 % PAE at ss_hot. The driver now
draws 7.8 mA at tt with a gm of 78 mS (operating point of tropa_drv alone
into 50 ohm at tt).

Replica width
-------------

The first circuit made the replica a 1:4 copy of one cell (8 um in four
fingers at 100 uA), on the belief that ngspice picks the SKY130 model bin by
the total width of a device. That belief was wrong: in the compatibility
mode that these runs use (hsa) ngspice bins by the width of a finger. The
replica is now the 1:8 copy that the architecture asks for, 4 um in two of
the cell's 2 um fingers at 50 uA, and gives the same vbias at tt (0.7805 V,
bias bench on the schematic) as the 1:4 copy did.

Load-pull
---------

`make loadpull` drives the sixteen cells' gates from an ideal source on top
of vbias_a from tropa_bias, and loads the drain with a resistor and a tuner
inductor that resonates 0.30 pF plus an offset susceptance. Each point is an
eight-step staircase of 60 cycles, and the output power at 1 dB compression
and the drain efficiency are taken from the last 20 cycles of each step. The
run covered 70 to 180 ohm and -3 to +3 mS at tt (3.3 V) and at ss with
3.0 V, both at 27 C.

.. list-table::
   :header-rows: 1

   * - Load at the drain
     - P1dB at the drain, tt
     - Drain efficiency, tt
     - P1dB at the drain, ss and 3.0 V
     - Drain efficiency, ss and 3.0 V
   * - 70 ohm
     - 15.5 dBm
     - 47 %
     - 14.4 dBm
     - 45 %
   * - 90 ohm
     - 15.2 dBm
     - 50 %
     - 14.1 dBm
     - 48 %
   * - 110 ohm
     - 14.5 dBm
     - 50 %
     - 13.6 dBm
     - 49 %
   * - 130 ohm
     - 14.2 dBm
     - 51 %
     - 13.4 dBm
     - 50 %
   * - 150 ohm
     - 13.5 dBm
     - 49 %
     - 12.4 dBm
     - 46 %

The table gives the points with no susceptance offset. P1dB keeps rising
towards the low end of the grid, so its optimum is not bracketed, while the
efficiency peaks between 90 and 130 ohm. The output match (Co = 1.2 pF,
Lo = 4.2 nH) presents 112 ohm through Co, 96 ohm with the loss of Lo in
parallel, and resonates 0.35 pF at the drain (an AC run of tropa_osm alone
into 50 ohm at tt). This keeps 13.6 dBm of P1dB at the drain at ss
with 3.0 V, 2.7 dB above the 10.9 dBm that the budget asks for, and stays on
the efficiency plateau, because PAE is the tighter of the two rows.


The figures above are the first circuit's, on the schematic core. `make
loadpull` now drives the extracted core, resonates its 0.43 pF and steps
the gate swing 1 dB apart from 0.32 V, because the compression measurement
refuses wider brackets. Its run with the 0.2 pF cell (build/loadpull,
loadpull.csv) put the highest P1dB at the drain at 70 ohm (15.99 dBm at tt,
15.40 dBm at ss with 3.0 V) and the drain efficiency near 52 to 54 % from
90 to 130 ohm. Loads above 110 ohm compress below the first step and were
refused, so the load-pull's staircase must start lower before contours can
be drawn over the whole grid.

Driver current from the reference
---------------------------------

The driver is now fed by a pfet_01v8 current source, 170 times a 50 uA copy
of iref, into a node held to vss by six 30 um MIMs, with RL from that node
to the drain. A current-source load lets the drain rise only by about the
current times RL in parallel with the interstage's input, so the driver
still sets the compression point. Hand runs on the schematic with a 1 dB
staircase gave:

.. list-table::
   :header-rows: 1

   * - Driver current at tt
     - P1dB and PAE at tt
     - P1dB and PAE at ss_hot
     - P1dB and PAE at ss_hot, passives low
   * - 4.9 mA
     - 10.94 dBm, 22.4 %
     - not run
     - not run
   * - 5.8 mA
     - not run
     - 11.09 dBm, 23.7 %
     - 9.61 dBm, 19.4 %
   * - 7 mA
     - 13.31 dBm, 30.0 %
     - 11.77 dBm, 25.7 %
     - 10.67 dBm, 22.3 %

The budget's 4.5 mA could not hold the compression rows, so the driver runs
at 7 mA. Its current now moves from 5.96 mA (ss_cold) to 7.98 mA (ff_hot)
where the self-biased first circuit ran from 5.2 to 10.8 mA, and the vdd
rail's quiescent power from 10.1 to 16.3 mW (dc bench at the five corners,
extracted core).

Bias settling after a range change
----------------------------------

After a change from the low range back to the high range the tx bench read
the return window 2.1 dB below the first high window and still rising, at
every corner run. Three causes were found and fixed:

- vbias_b was pulled to vss in the low range and recharged through 50 kohm
  into 1.25 pF, and gate_b recharged through the interstage's 47 kohm Rb.
  vbias_b now stays up in the low range, each bias output is a copy of the
  loop's follower, and Rb is 5.7 kohm.
- vbias_a recovered through 5 kohm into 10 pF. Cutting that resistor to
  500 ohm made the replica loop ring with 22 % overshoot, past its row, so
  the outputs were given their own followers instead (0.3 to 0.4 %
  overshoot).
- The mid-node diode has little gm at 100 uA, so vcg took 73 to 104 ns. The
  vcg generator now runs at 300 uA.

The bias bench now reads range_settle_ns of 28 to 50 ns over the five
corners, and tx reads the return window within 0.03 dB of the first high
window at every corner (CI run, extracted core).

Interstage in both switch states
--------------------------------

Group B's gate takes about 45 % of gate_a's swing, because Cb is about group
B's own gate load. The architecture budgets about 1.5 dB of gate_b path
loss, which needs Cb of about twice the gate load. Hand runs of tropa_rf at
tt showed why the interstage keeps the smaller Cb. They used the first
cell (Cg 0.42 pF), the schematic core with the drawn core's wiring entered
as 105 fF on each gate and 110 fF on the drain, the driver and bias as they
are now, and a staircase 2 dB apart:

.. list-table::
   :header-rows: 1

   * - Interstage
     - gate_b over gate_a
     - P1dB, PAE
     - Low-range drop
   * - Cb 0.45 pF, Li 4.2 to 4.6 nH, Cs 0.41 to 0.53 pF, around the built 0.41 pF, 4.4 nH and 0.47 pF
     - 0.45
     - 12.8 to 13.3 dBm, 27.5 to 29.7 %
     - 6.4 to 7.2 dB
   * - Cb 0.75 pF, Li 4.0 to 4.4 nH, tuned for the high range
     - about 0.58
     - 13.1 to 13.2 dBm, 28.7 to 29.4 %
     - 9.6 to 9.8 dB
   * - Cb 0.9 pF, and 0.53 pF switched onto gate_a in the high range only
       by a thick switch with its gate at vdd_pa
     - about 0.62
     - 11.2 to 11.9 dBm, 21.5 to 24.5 %
     - 5.7 to 6.5 dB
   * - a 200 um thick series switch from gate_a to gate_b, its gate at
       vdd_pa, with 0.65 to 1.0 pF of Cb across it
     - 0.97
     - 11.4 to 12.4 dBm, 22.6 to 26.5 %
     - 5.6 to 8.5 dB

A larger Cb lands across gate_a in the low range, where the shunt grounds
its far end, and takes the interstage off resonance. Every way of holding
gate_a's load in both states adds capacitance at gate_a, and the driver,
whose current limits the compression point, then gives less gate swing. The
interstage therefore keeps Cb near group B's gate load (0.41 pF), with Li
(4.4 nH) and Cs (0.47 pF) retuned on the extracted core, and a 150 um shunt
that holds gate_b within 0.11 V of vss in the low range.

Negative resistance at the drain of the extracted core
------------------------------------------------------

The first sp run on the extracted core read Rollett K of -16 at 10 GHz at tt,
with a magnitude of S22 of 1.02 (`signoff sim signoff/tropa.toml sp --corner tt`). Hand
runs on copies of the extraction traced it to the drawn drain-to-mid
coupling, about 5.7 fF a cell, most of it inside the generated cascode
device: with those capacitors removed K returned to 10.8. The cascode's gate
held by Cg and its source held by the mid node form a Colpitts-like loop,
which the extra coupling closes above 7 GHz. A 100 ohm res_high_po in series
with each cascode gate (the gate stopper) brings K to 5.4 or more up to
12 GHz at tt, ff_hot, ff_cold and ss_cold, and the layout's wiring share of
the coupling was also cut from 1.21 to 0.12 fF a cell.

The gate stopper is 0.51 um long rather than 0.5 um, because Magic draws
res_high_po's body 0.16 um shorter than its length, and 0.5 um breaks the
0.35 um minimum body rule in Magic's full checks.

Drawn core against its estimates
--------------------------------

The first extraction of the drawn core carried about 105 fF on each gate
manifold, where the schematic estimated 15 fF, and the drain now carries
432 fF (corecap bench at tt in the CI run), where the estimate was 40 fF of
wiring on 0.35 pF of devices. Of the 432 fF the cells alone give 320 fF and
the drawn core 112 fF. The interstage and the output match were retuned on
the extraction: Lo is now 3.8 nH and Co 1.1 pF, which resonate the
extracted drain, so the architecture's 0.30 pF drain budget is missed by the
cells alone. P1dB still holds about 3 dB above its limit at ss_hot.

Staircase
---------

The drive staircase is -25 dBm, then -11 to -5 dBm in 1 dB steps. The first
cut of this staircase (-13 to -7 dBm) missed ff_hot, whose P1dB drive moved
above -7 dBm once the core was extracted, and the smaller Cg moved it
further. The P1dB drives now run from -9.44 dBm (ff_cold) to -6.21 dBm
(ff_hot) at the locked corners and from -9.51 to -6.46 dBm at the crossings,
so the staircase keeps 1.5 dB of margin below and 1.2 dB above. A design
change that moves them further makes the measurement refuse the run, which
is the intended failure.

Crossings
---------

`make crossings` runs the drv, bias, sp, pcomp, low and dc benches, with the
extracted core, at the crossings of signoff/crossings.toml. The slow and
cold crossing is the locked ss_cold corner and runs in CI. Every row held:

.. list-table::
   :header-rows: 1

   * - Crossing
     - P1dB
     - PAE
     - Gain
     - S11 high, low
     - Drop
     - K
     - Quiescent power
   * - ss_hot, passives low
     - 11.07 dBm
     - 23.6 %
     - 19.2 dB
     - -13.4, -14.1 dB
     - 5.68 dB
     - 8.88
     - 32.1 mW
   * - ss_cold, passives low
     - 12.33 dBm
     - 30.0 %
     - 22.0 dB
     - -12.8, -13.1 dB
     - 4.94 dB
     - 5.98
     - 30.4 mW
   * - ff_hot, passives high
     - 14.04 dBm
     - 28.5 %
     - 21.1 dB
     - -11.2, -13.0 dB
     - 7.34 dB
     - 6.09
     - 44.6 mW
   * - ff_cold, passives high
     - 14.93 dBm
     - 33.7 %
     - 25.1 dB
     - -10.9, -12.1 dB
     - 6.56 dB
     - 3.76
     - 43.0 mW
   * - tt, passives high
     - 13.64 dBm
     - 30.4 %
     - 22.1 dB
     - -11.4, -13.6 dB
     - 6.85 dB
     - 5.49
     - 37.1 mW
   * - tt, passives low
     - 12.79 dBm
     - 28.0 %
     - 21.1 dB
     - -12.8, -13.3 dB
     - 5.61 dB
     - 6.67
     - 37.7 mW
   * - ff_hot at 1.62 V and 3.0 V
     - 11.56 dBm
     - 24.8 %
     - 19.3 dB
     - -12.7, -13.4 dB
     - 5.60 dB
     - 8.02
     - 34.8 mW

The bias held vcg and the mid node at each crossing to the values of its
transistor corner (at ss_hot, 2.470 V and 1.231 V with passives high or
low), because no resistor sets them any more. The driver's gm ran from
65.7 mS (ss_hot, passives low) to 102.4 mS (ff_cold, passives high). The
crossings that threaten a row, P1dB and PAE at ss_hot and ss_cold with
passives low and the largest drop at ff_hot with passives high, are rows of
signoff/crossings.toml, which CI runs. With the capacitors high the tt
corner gains 0.9 dB of P1dB and 2.4 points of PAE over the capacitors low,
mostly through RL and the driver's gain, which move with the resistor
corner.

Mismatch
--------

`make mismatch` runs the bias and sp benches at tt with eight fixed-seed
mismatch samples, with the extracted core. The sixteen cells' quiescent
current spans 6.04 to 8.20 mA (sigma 0.83 mA against 6.95 mA nominal), set
mostly by the small replica and the output followers. The spread reaches
the gain by only 21.52 to 22.30 dB, S11 by -12.29 to -12.10 dB (high range)
and -13.47 to -13.36 dB (low range), and K stays above 5.49. None of these
threatens a row, so no samples were added to the sp rows. P1dB and PAE,
which the cell current moves most, keep their eight samples in
p1db_high_mismatch (13.00 dBm at worst in the CI run).

Off power after a disable
-------------------------

The supplies' current falls slowly after the amplifier is disabled (0.42 dB
between the halves of a window 125 ns after the disable, 0.12 dB at
250 ns), so tx measures the off power from 500 ns after the disable.

Cg sweep
--------

`make cgsweep` redraws and extracts the core with each Cg and runs pcomp and
the stress command at tt, ss_hot and ff_cold, the corners that limit the
stress rows (stress at 3.6 V). Its table (build/cgsweep/cgsweep.csv) for
the final design:

.. list-table::
   :header-rows: 1

   * - Cg
     - Corner
     - P1dB
     - PAE
     - Thin peak
     - Thick peak
     - Coupling, group A
   * - 0.1 pF
     - tt
     - 13.07 dBm
     - 28.3 %
     - 1.708 V
     - 4.256 V
     - 17.2 %
   * - 0.1 pF
     - ss_hot
     - 11.72 dBm
     - 25.1 %
     - 1.725 V
     - 3.840 V
     - 16.7 %
   * - 0.1 pF
     - ff_cold
     - 14.00 dBm
     - 30.4 %
     - 1.708 V
     - 4.681 V
     - 18.0 %
   * - 0.15 pF
     - tt
     - 13.35 dBm
     - 29.8 %
     - 1.649 V
     - 4.416 V
     - 13.4 %
   * - 0.15 pF
     - ss_hot
     - 11.94 dBm
     - 26.1 %
     - 1.696 V
     - 3.972 V
     - 12.9 %
   * - 0.15 pF
     - ff_cold
     - 14.28 dBm
     - 32.0 %
     - 1.636 V
     - 4.859 V
     - 14.1 %
   * - 0.2 pF
     - tt
     - 13.49 dBm
     - 30.5 %
     - 1.621 V
     - 4.521 V
     - 10.8 %
   * - 0.2 pF
     - ss_hot
     - 12.06 dBm
     - 26.7 %
     - 1.694 V
     - 4.061 V
     - 10.4 %
   * - 0.2 pF
     - ff_cold
     - 14.38 dBm
     - 32.8 %
     - 1.581 V
     - 4.967 V
     - 11.3 %
   * - 0.42 pF
     - tt
     - 13.49 dBm
     - 30.8 %
     - 1.612 V
     - 4.651 V
     - 7.0 %
   * - 0.42 pF
     - ss_hot
     - 12.12 dBm
     - 27.1 %
     - 1.689 V
     - 4.175 V
     - 7.1 %
   * - 0.42 pF
     - ff_cold
     - refused
     - refused
     - refused
     - refused
     - refused
   * - 1.2 pF
     - tt
     - 13.34 dBm
     - 30.2 %
     - 1.600 V
     - 4.699 V
     - 4.8 %
   * - 1.2 pF
     - ss_hot
     - 12.00 dBm
     - 26.7 %
     - 1.683 V
     - 4.227 V
     - 5.4 %
   * - 1.2 pF
     - ff_cold
     - refused
     - refused
     - refused
     - refused
     - refused

Coupling is the cascode-gate swing of cell 0 over the drain swing in the
high range. At ff_cold the two largest Cg raise the gain so far that the
P1dB drive falls below the staircase, and the measurement refuses them; the
same command with the staircase 0.5 dB lower read a 5.07 V thick peak for
0.42 pF there. The 1.2 pF point stands for a nearly AC-grounded cascode
gate, at the largest Cg that the core's floorplan takes (at 30 um the
cells' tracks short).

The thick peak falls by 0.1 to 0.2 V for each step down in Cg and the thin
peak rises more slowly, because the cascode gate then follows more of the
drain. PAE falls with Cg too, by 2.5 points at tt from 0.42 to 0.1 pF,
since the cascode's gate swing also narrows its overdrive at the current
peak. Cg = 0.15 pF balances the margins at their worst corners: 1.754 V on
a thin device at ff_hot (10 % below 1.95 V) and 4.859 V on a thick device
at ff_cold (12 % below 5.5 V) in the CI run, with the mid-node targets at
1.2 V in the high range and 0.7 V in the low range. At 0.2 pF the thick
margin falls to 10 % and the thin one rises to 13 %, and at 0.1 pF PAE at
ss_hot falls to 25.1 %. The stretch row for PAE at tt (30 %) reads 29.8 % at
0.15 pF, which it would meet at 0.2 pF; it gates nothing, and the stress
balance was preferred.

The mid-node targets were set with ideal cascode-gate levels in hand runs
first: raising vcg by 0.1 V in the high range moved the thick peak at
ff_cold from 5.06 to 5.02 V, and lowering it by 0.1 V in the low range moved
the idle cells' thin peak at ss_hot from 1.79 to 1.71 V while the drop rose
by 0.3 dB. The bias then took 1.2 V (a 14 um thin diode at 300 uA) and
0.7 V (a 300 um diode switched in parallel).

Model: block cascade and rail-current law
-----------------------------------------

The model bench splits the amplifier at the driver's drain. The driver's
output impedance there is 27.5 - j0.9 ohm at tt and the input impedance of
the interstage, core and output match is 116 + j41 ohm in the high range and
223 + j2 ohm in the low range, so the driver is close to a voltage source
and the split costs little. In the first model run at tt the cascade of the
two block staircases lay within 0.07 dB of the whole amplifier's staircase
at every step, and the Rapp fit within 0.025 dB of the cascade.

A rail current of the form I_q + K v_out missed the cells' vdd_pa current by
up to 0.7 mA (4 % of its value at P1dB) in that run, because the class-AB
current rises faster than the output amplitude once the lower devices cut
off on part of the cycle, and then keeps rising into compression. A power
law I_q + K v_out^N with N fitted for each rail and range (1.58 for vdd_pa
at tt) brought the misfit to 0.06 mA. The driver's current hardly moves
with drive (7.24 to 7.33 mA), so its exponent runs to the fit's bound of 3
and means nothing; its growth term is below 0.1 mA over the staircase.

Control block: hold at the pins
-------------------------------

With the pins' minimum input delay at 0 ns (a pin may move just after the
clock edge that the radio's own logic launches it on), the routed control
block missed hold by about 1 ns at the slow corner before repair. The flow
now repairs hold with HOLD_SLACK_MARGIN of 0.1 ns, which adds five
dlygate4sd3_1 cells ahead of the registers, and the worst hold slack over the
slow and fast corners with the 5 % derate is 0.135 ns (``make flow``). The
gate-level run of the control bench passes with those cells in place.

The first reset test drove rst_n low from time zero, so no falling edge ever
reached the registers' asynchronous reset before the first clock and every
output read x. The testbench now brings the supplies up and then asserts
rst_n 1 ns later, as a power-on reset would.

Model bench: reference drive and run time
-----------------------------------------

The first model bench compared the model with the transistors at the
transistors' own P1dB drive. With the planted wiring slip (the interstage's
switch on high_en), cells 8 to 15 carry no RF, and at ff_hot the whole
amplifier's staircase never reached 1 dB of compression, so the bench had no
figure there and the fault went uncaught in the clean-clone CI run. The
bench now reads the transistors at the model's own P1dB drive, which the
block runs fix whatever the top level does, and the slip gives errors of 4.2
to 5.2 dB at tt and ff_hot. In the clean design the two drives lie within
0.13 dB of each other at the five corners (-7.78 and -7.73 dBm at tt).

That CI run took 30.6 minutes, over the 30 minutes that CI aims at. The
model bench took 5.9 minutes a corner, most of it in one deck that held the
back chain of both ranges (3.9 minutes, against 1.5 minutes for the whole
amplifier's staircase), and its fault reran it at five corners on two cores.
Each range's back chain now runs in its own deck beside the other and beside
the whole amplifier's staircase, one thread each, and its steps are 40
cycles, which moved the cascade by at most 0.013 dB against 60-cycle steps
at tt. A corner now takes 1.4 minutes. A 12.8 ps time step was tried too and
moved the cascade by 0.09 dB and 1.4 degrees, so the 6.4 ps step stays.

The next clean-clone run took 13.2 minutes but again missed the fault, now
at every corner with no figure: the bench refused its own decks because the
supply check followed .include files only inside the project and the deck's
folder. In a fault's copy the corner header lies in neither once each run
has a folder of its own. The check now follows the header's own folder too.

Harmonic filter
---------------

The output network is a series-C, shunt-L high-pass, so the drain's
harmonics reached rf_out almost unattenuated (about -16 dBc second and
-25 dBc third at the P1dB drive). tropa_hf is an elliptic low-pass after Co:
a shunt C1 of 0.50 pF, a series tank of Lt (1.23 nH at Q 10) with Ct
(0.89 pF) across it, and a shunt C3 of 0.28 pF. The tank's zero sits at
4.82 GHz, a little above the second harmonic, so that the two MIM edges
(about -12 % and +12 %) keep the same suppression, and the low-pass corner
near 4 GHz carries the third harmonic. Co (now 1.21 pF) and Lo (3.93 nH)
were retuned so that the drain still sees about 103 ohm.

The first cut was sized for 0.35 dB of loss at nominal and read 0.400 dB
in the hf bench at the capacitor-high corners, where the tank's zero drops
and adds both loss and mismatch. It is now sized against the worst loss over
both MIM edges (0.378 dB). With Q-10 inductors the second-harmonic
suppression left at the worse MIM edge rises with the worst-case loss
(14.9 dB at 0.33 dB, 16.2 dB at 0.37 dB and 17.0 dB at 0.40 dB), and the
chosen point leaves about 2.5 dB of margin on h2_dbc at its worst crossing.

Two other sections were run and dropped. A shunt trap beside a series tank
lost less (28.6 % PAE at tt before the driver change) and gave -39.7 dBc
second and -41.5 dBc third, but it is a band-stop and raised the fourth
harmonic to -24.6 dBc, above the -27.8 dBc with no filter at all, where the
low-pass gives -37.5 dBc. A fifth-order section with two staggered tanks
gained only 0.7 dB of second-harmonic suppression at the MIM edges for a
third inductor. A drain trap alone was not built, for the reasons of DR12
and DR13.

The filter moved the drain's second-harmonic voltage from 0.23 to 0.35 V and
the thick-oxide peak at ff_cold from 4.85 to 5.01 V (stress bench, before
the driver change), inside the 7.0 V drain budget.

Third-harmonic margin
---------------------

With the filter above the third harmonic stood 0.9 dB inside its row at
ss_cold (-30.90 dBc) and 0.6 dB inside it at ss_cold with passives low
(-31.44 dBc). Above the tank's zero Ct makes the series arm capacitive
(about 0.5 pF at 7.35 GHz), so the third harmonic was held only by the
divider of Co, C1, Ct and C3, 6.0 dB between 50 ohm ports at the MIM-high
edge. The filter and the output match were resized together for -32 dBc or
lower at every corner and crossing. The drain's load at 2.45 GHz stays
within 3 % of its value before, and the second harmonic is held at -32 dBc
or lower.

.. list-table::
   :header-rows: 1

   * - Element
     - Before
     - Now
   * - C1
     - 0.50 pF (15.7 um)
     - 0.47 pF (15.1 um)
   * - Lt
     - 1.23 nH, 1.89 ohm
     - 1.33 nH, 2.05 ohm
   * - Ct
     - 0.89 pF (20.9 um)
     - 0.78 pF (19.6 um)
   * - C3
     - 0.28 pF (11.7 um)
     - 0.41 pF (14.2 um)
   * - Co
     - 1.21 pF (24.4 um)
     - 1.15 pF (23.8 um)
   * - Lo
     - 3.93 nH, 6.05 ohm
     - 3.87 nH, 5.96 ohm
   * - tank zero, nominal MIM
     - 4.82 GHz
     - 4.94 GHz
   * - hf bench at the MIM-high edge (loss, 2f0, 3f0)
     - 0.378, 12.6, 6.0 dB
     - 0.395, 16.3, 7.3 dB
   * - hf bench at the MIM-low edge (loss, 2f0, 3f0)
     - 0.297, 14.2, 5.8 dB
     - 0.311, 11.9, 7.2 dB

Candidates were sized on a linear AC run of the whole amplifier at its
quiescent point with a unit current into the drain. The change in the ratio
of the drain-to-rf_out transimpedance at 3f0 to that at f0 predicts the
change in h3, because the cells' harmonic currents move little. The
prediction came within 0.15 dB of pcomp for every candidate and overstates
the gain by about a tenth, since the cells' third-harmonic current rises
slightly as the drain's termination changes. Within this topology two
bounds meet: the filter's loss at the MIM-high edge, which grows with Lt
and with the shunt capacitors, and the second harmonic at the MIM-low edge,
which rises as the zero moves up from 2f0. Against both, the gain on h3 is
about 1.5 dB at most. Moving 1 dB of second-harmonic margin into the third
harmonic buys 0.2 to 0.4 dB.

The attempts below are at ss_cold (pcomp, high range). The first two were
run in ngspice from the ss_cold pcomp deck of build/dev/base_pcomp_sscold with
the two cells' netlists replaced and read by measure.pcomp, and their loss
is from the hf bench's circuit at the MIM-high edge.

.. list-table::
   :header-rows: 1

   * - Attempt
     - h3
     - h2
     - hf_loss
     - P1dB
     - PAE
     - Run
   * - before
     - -30.90 dBc
     - -35.81 dBc
     - 0.378 dB
     - 13.45 dBm
     - 34.5 %
     - build/dev/base_pcomp_sscold
   * - 1. Lt 1.29 nH, Ct 20.1 um, C1 15.25 um, C3 14.2 um, Co 24.1 um, Lo 3.83 nH
     - -32.04 dBc
     - -38.08 dBc
     - 0.396 dB
     - 13.35 dBm
     - 33.8 %
     - build/dev/cand/A/ss_cold
   * - 2. Lt 1.32 nH, Ct 19.6 um, C1 15.3 um, C3 14.2 um, Co 23.9 um, Lo 3.86 nH
     - -32.30 dBc
     - -39.95 dBc
     - 0.396 dB
     - 13.30 dBm
     - 33.6 %
     - build/dev/cand/B/ss_cold
   * - 3. the values above
     - -32.20 dBc
     - -39.38 dBc
     - 0.395 dB
     - 13.31 dBm
     - 33.6 %
     - build/dev/new_pcomp_ss_cold

The first held the drain's load within 2 % and let h2 rise by 2 dB at the
MIM-low edge. It met -32 dBc by only 0.04 dB and was dropped. The second
let the load move by 3 % and the zero rise further. Its h3 is the best of
the three, but its h2 was estimated at -31.6 dBc at ff_hot, so it was
dropped too. The third was chosen on a 0.1 um and 10 pH grid for the lowest
h3 with h2 at -32 dBc or lower everywhere and hf_loss at 0.395 dB or less,
and is kept.

A shunt MIM at the drain (about 0.18 pF, with Lo at 3.41 nH) was estimated
in the linear runs to reach -33.3 dBc at ss_cold with the same hf_loss. It
was not built. It adds a device to the output match, and the smaller Lo
loses more, which takes about 0.2 dB from the fundamental at the drain.

All figures with the kept values, against those before (signoff sim, pcomp
and hf benches, run folders build/dev/base_* and build/dev/new_*):

.. list-table::
   :header-rows: 1

   * - Corner
     - h3 (dBc)
     - h2 (dBc)
     - P1dB (dBm)
     - PAE (%)
     - hf_loss (dB)
   * - tt
     - -32.62 to -33.96
     - -41.18 to -43.89
     - 13.53 to 13.36
     - 31.7 to 31.0
     - 0.332 to 0.348
   * - ss_cold
     - -30.90 to -32.20
     - -35.81 to -39.38
     - 13.45 to 13.31
     - 34.5 to 33.6
     - 0.378 to 0.395
   * - ss_hot
     - -33.41 to -34.64
     - -34.40 to -37.88
     - 12.07 to 11.93
     - 27.7 to 27.0
     - 0.378 to 0.395
   * - ff_hot
     - -34.05 to -35.38
     - -35.03 to -32.27
     - 13.45 to 13.32
     - 28.6 to 28.1
     - 0.297 to 0.311
   * - ff_cold
     - -32.83 to -34.23
     - -35.54 to -32.72
     - 14.51 to 14.33
     - 34.2 to 33.6
     - 0.297 to 0.311
   * - ss_cold, passives low
     - -31.44 to -32.95
     - -36.83 to -34.12
     - 13.01 to 12.79
     - 33.6 to 32.7
     -
   * - ss_hot, passives low
     - -34.02 to -35.29
     - -35.40 to -32.75
     - 11.59 to 11.43
     - 26.6 to 26.1
     -
   * - ff_hot, passives high
     - -33.84 to -35.11
     - -33.78 to -37.22
     - 13.96 to 13.84
     - 29.9 to 29.3
     -
   * - ff_cold, passives high
     - -33.16 to -34.48
     - -33.73 to -37.20
     - 14.86 to 14.72
     - 35.0 to 34.1
     -

The crossings' hf_loss is that of their MIM edge above. The sp bench's rows
hardly moved (least gain 20.60 dB at ff_hot, worst S11 -14.4 dB at ff_cold,
least K 3.58 and greatest delta 0.908 at ff_cold, build/dev/new_sp_*). The
P1dB and PAE give up 0.1 to 0.2 dB and 0.5 to 0.9 points, mostly to the
filter's added loss, and the stretch PAE at tt reads 31.0 %.

Driver load and the stretch PAE
-------------------------------

At 1.62 V the driver's pfet_01v8 current source kept only 0.16 V across
itself, so the driver drew 5.96 to 7.98 mA against 8.5 mA. At that operating
point the load resistor RL also took about 39 % of the driver's signal
current and Rf about 32 %, so only about 27 % reached the interstage, and
the 7 mA driver cost 12.6 mW of the 72 mW drawn at P1dB at tt.

The current source is now the driver's load. RL and its 10.8 pF bypass are
gone, and a pfet_01v8_lvt source of 720 um at L = 1 um sets 90 times a
50 uA copy of iref (4.5 mA, the budget) and keeps 0.76 V across itself at
ss_cold and 1.62 V. M1 is 240 um, the narrowest that keeps gm at 40 mS at
ss_hot, Rf is 240 ohm, and Li went from 4.4 to 5.0 nH, so that the driver
sees about 250 ohm and gate_a follows the drive within 0.1 dB up to P1dB.
The replica is fed 1.75 times the reference, which takes the cells from
6.95 to 6.09 mA at tt, deeper in class AB. This departs from the
architecture's resistor load, and the design review records it (R19).

Failures met on the way:

- With the source at 3.2 mA and Rf of 300 ohm the gain reached 25.4 dB, the
  -11 dBm step of the staircase was already 1.3 dB compressed, and pcomp
  refused the run. The gain is now set by Rf and Li.
- A pfet_01v8 source at L 0.15 um read +85 % at ff_hot through DIBL. It is
  now 1 um long.
- A pfet_01v8 diode needed up to 1.37 V of gate drive at ss_cold, which left
  the bias copy below it only 0.26 V and an error of -16 %. Both are
  pfet_01v8_lvt.
- The drv bench first printed a target of 1.25e5 mA, because a parameter is
  not expanded inside .control. It now reads the reference from the current
  source itself (@iiref[dc]).

Attempts on the stretch row, PAE at tt without the harmonic filter (pcomp):

1. Resistor load, 3.2 mA, RL 150 ohm and Rf 300 ohm: the drain clipped
   0.22 V above its DC level, P1dB could not be bracketed, and PAE was
   22.3 % at the -11 dBm step.
2. Current-source load at 4.55 mA with Li 4.4 nH: 29.5 % (Rf 150 ohm) and
   31.6 % (Rf 200 ohm).
3. Li 5.0 nH with Rf 240 to 250 ohm: 32.4 to 32.5 %. Li 5.5 nH with Rf
   300 ohm gave 31.6 %.
4. The third with the replica fed 1.75 times the reference: 33.8 %. With the
   harmonic filter in place the row reads 32.05 % at tt (pcomp, the first
   run of the merged circuits).

At 5.0 mA the driver gives 34.1 % at tt and compresses less than the cells,
but 4.5 mA is the budget and leaves more thin-oxide margin, so it stays.

Model bench: operating point, drives and run time
-------------------------------------------------

The model bench's back-chain transients left drv_out and the node inside
the series element (between the DC block and a series capacitor) joined
only by capacitors. 12 of its 15 runs in CI logged "singular matrix", failed
gmin and source stepping and started from a transient operating point, and
nothing refused such a log. Once the refusal was in place the bench stopped
at tt on its own back_high log. Each such node now has 1 Gohm to ground in
every analysis, and every ngspice run of a command bench goes through
measure.runlog, which refuses "Transient op", "stepping failed" and
"singular matrix".

The agreement was nearly circular: the law was fitted on exactly the eight
drive steps of the reference staircase, and compared at the model's own
P1dB drive. The blocks now run their own steps, -24.5 dBm and then -10.5 to
-1.5 dBm, half a dB off the reference's, and the bench refuses a fitted step
within 0.25 dB of a reference step. The error is read at the transistors'
P1dB drive and at the model's own, and the larger stands. A second error is
read 3 dB beyond the transistors' P1dB drive, from a whole-amplifier run at
exactly that drive, because the staircase's last step (-5 dBm) lies short of
it at tt, ss_hot and ff_hot. The low range and both rails' currents are
compared with whole-amplifier runs at the P1dB drive.

The back chain is taken from tropa_rf by port name, so that tropa_hf and
the wire loads join it as the amplifier has them, while a wiring slip in
tropa_rf (the planted fault) stays out of the block runs. The output
match's and the filter's ports are therefore named after the net between
them (osm_out).

With one ngspice run at a time the bench cost 4.5 to 5 minutes of wall time
a corner (305 s at tt under CI's load), and the clean-clone CI run of
482afb0 took 31.9 minutes, over the 30 minutes that CI aims at. signoff
gives each of the three planted faults 2 of the 8 cores, so the wiring
fault reran the model bench at five corners in three waves, 13 minutes
after the rows were done. The bench now runs the blocks first and brackets
the model's own P1dB drive with a reference staircase of five steps (the
small-signal step and four whole-dBm steps 1 dB apart around that drive),
which keeps the compression bench's 60-cycle steps and 1 dB spacing but
drops three steps. The back chain is fitted on nine steps of 25 cycles with
the last 10 measured: at tt a step's output over cycles 16 to 25 lies within
0.01 dB of cycles 21 to 30. A corner now takes about 3.3 minutes with five
corners side by side, and the wiring fault still reads 4.0 dB at ff_hot.
A slip that moves the transistors' compression out of the five steps leaves
the comparison at the model's own drive, where a difference of a dB or more
in compression shows as an error above the limit.

Stress settling
---------------

The stress runs checked settling on rf_out alone, and at cycle 80 vcg and
the cascode gates still crept 1.6 to 2.3 mV per 10 cycles at ss_hot (high
range), with a time constant of about 16 ns. The runs now last 100 cycles,
and the level of every node whose peaks are read must move by 2 mV or less
between the last two groups of 10 cycles (0.79 mV at ss_hot, stress bench
at tt's design before the filter). The first version of the check averaged
the raw samples, whose window fell up to a time step short of whole cycles,
so the 3 V carrier on rf_out alone read 3.8 mV of change. The levels are now
averaged over whole cycles resampled.

Merging the blocks
------------------

The harmonic filter, the driver and the model bench were built side by side
and then merged. Three things broke at the merge and were mended:

- The model bench joins its front and back halves by port name, and the
  output match's output and the filter's input were named rf_out and in.
  Both are now osm_out, the net between them in tropa_rf.
- The two circuit faults were patches against the old output match and RF
  top, so neither applied. Both were made again against the new files, and
  the wiring fault still reads 4.0 dB on model_agreement at ff_hot.
- The drv and bias benches loaded the output match straight with 50 ohm.
  They now have the filter between, as the amplifier does.

With the driver change the third harmonic rose from -35.1 to -32.5 dBc at tt
(pcomp, merged circuits), because the cells run deeper in class AB and the
driver no longer clips their gate swing, and it is the row with the least
margin (see the datasheet's harmonics table).

Over-voltage protection
-----------------------

tropa_ovp was designed on the amplifier itself, into 150 ohm at 3.6 V and
0 degrees (the high-impedance side), 3 dB beyond each corner's P1dB drive,
with the peaks read over the last 20 cycles. Without it the drain reaches
8.16 V at ff_cold (thick-oxide peak 6.33 V), 7.67 V at tt and 7.64 V at
ss_cold. Into 50 ohm the highest drain peak of any locked bench is 6.89 V
(ff_cold, the staircase's -5 dBm step), and the drain less the thick-oxide
peak, that is the cell's mid node at the peak, runs from 1.61 V (ss_cold)
to 1.92 V (ff_hot). The threshold must therefore lie between about 6.9 V
and 7.1 V of drain peak at every corner, which sets the detector's
accuracy to about 0.1 V of drain, or 25 mV at the sense node.

An injected current into idrv lowers the drain peak slowly at first and
then steeply: at ff_cold, 15, 25 and 35 uA of the 50 uA reference give
7.81, 7.24 and 5.64 V. About 26 uA holds 7.0 V there.

The failures met on the way, in the order they came:

- The drain's DC level is not vdd_pa less a fixed drop under mismatch. At
  315 degrees the mean drain voltage fell to 2.97 V at ff_cold, so a
  detector that measures the swing alone over-reads the peak by 0.5 V
  there. It errs on the safe side, and the ladder that sets the sense
  node's DC level and the threshold is taken from vdd_pa, so the threshold
  follows the drain's own supply.
- An integrator that rests at vdd leaves the valve 0.4 to 0.9 V of gate
  travel away from conducting, and the first cut took 300 cycles to start
  acting at ss_hot. The integrator now rests against a clamp at the gate
  voltage of a 10 x replica of the valve at 2 uA, so the valve idles near
  0.1 uA and begins to act within a few mV of error.
- With the integrator alone, the idrv node's own pole (about 25 ns at 20 uA
  of diode current, its 720 um pfet gate against the diode) let the
  integrator run on to the limit before the drain fell, and the drain then
  undershot by 0.4 V. A resistor in series with the integrating capacitor
  puts a zero near that pole, and the input pair is degenerated so that a
  large excess does not slew vint at full current.
- With the held peak near 0.65 V, the pair's split tails ran out of drain
  voltage at ff_cold, and a 43 mV offset moved the threshold. The pair is
  now a low-threshold nfet and the ladder's taps sit about 0.2 V higher.
- A thin-oxide peak follower held 2.16 V gate to drain at the sense node's
  trough (-0.24 V against vdd at 1.98 V). The peak follower and its replica
  are now nfet_g5v0d10v5.
- A replica follower at half the peak follower's density, meant to make
  the threshold rise with temperature as the mid node does, moved the
  threshold up by 0.5 V of drain and did not track (7.49 V at ff_hot
  against 7.52 V at ff_cold). The replica runs at 8 times the density, for
  the peak follower's short conduction near each peak, and the threshold
  is fixed by the ladder.
- The idle clamp's device first ran at 1/40 of its replica's density and
  with a different source-to-body voltage. At ff_hot the valve then idled
  at 2.3 uA, almost 5 % of the driver's reference, before any RF. The clamp
  device now runs at its replica's density, and the valve idles at
  0.08 uA at ff_hot and under 0.01 uA at tt and ss_cold (no RF, ovp design
  runs at -20 dBm).
- The ovp bench first read 104.8 uA of quiescent current at ff_cold, 50 uA
  of it the bench's own reference fed from the block's vdd. The reference
  now has its own supply, and the block's local reference was halved.
- The first valve and the local mirrors were pfet_01v8. At ss_cold that
  device's threshold is near 1 V, so with vdd at 1.62 V and idrv at 0.6 V
  the valve passed 15 uA with 1.2 V of gate drive, and the loop ran out of
  range, still settling after 245 ns. The valve, its replica, the clamp,
  the mirrors and the limit are now pfet_01v8_lvt.
- The switches that turn the valve and the clamp off with the amplifier
  were thin pfets, and one held 1.79 V gate to drain at tt in the vswr
  bench (it would hold the whole vdd, 1.98 V, at the fast corners). They
  are now pfet_g5v0d10v5.

- With the followers on vdd and the ladder's taps at 0.9 and 1.67 V, the
  replica follower's output fell to 0.30 V at ss_cold in the compression
  bench, whose vdd_pa is 3.0 V. The pair's tails then had no voltage, the
  integrator stopped, and the valve passed 11.8 uA into idrv before any RF.
  The followers now hang from vdd_pa, the taps sit 0.55 V higher (1.46 and
  2.22 V at 3.6 V), and a 0.16 uA pull-up keeps vint at the clamp should
  the integrator ever starve.
- The clamp is an exponential one: vint rests where the clamp device
  carries what the integrator pushes. Near the threshold the push falls
  from 3.1 uA to a few tenths, vint drops by about 0.1 V, and the valve
  rises from its rest. With the clamp device at L = 0.5 um its 1.8 V of Vsd
  also lowered vint by 40 to 80 mV through drain-induced barrier lowering,
  and the valve idled at 0.9 uA at ff_hot. The clamp devices and the valve
  with its replica now have long channels (2 um and 1 um), the replica runs
  at 0.5 uA for a rest near 0.02 uA, and near the threshold the valve
  reaches about 0.5 uA at the top of the ff_cold staircase. The row on the
  staircase holds that to 2 % of the driver's reference.
- The clamp's references vr and vg are high-impedance nodes, and the
  integrator's swing coupled into vg through the clamp device's gate, so
  the stress bench's settling check saw vg move by 2 to 4 mV over its last
  10 cycles. Both now sit on 0.85 pF to vdd.

The loop was tuned on the ovp bench at ff_cold, where the plant's gain is
highest and the burst's overshoot largest, and at ss_cold or ss_hot, where
the loop is slowest. Each variant below is one run of each corner, the ovp
deck with the block's netlist replaced (runs under build/dev, not kept):

.. list-table::
   :header-rows: 1

   * - Variant
     - Overshoot at ff_cold
     - Settling at ss_cold
     - Settling at ss_hot
   * - thin pfet valve, 0.85 pF, 56 kohm, 12.5 uA of tails
     - 12.0 %
     - 200.0 ns
     -
   * - the same, 0.75 pF
     - 22.1 %
     - 187.3 ns
     -
   * - the same, 0.95 pF, 51 kohm
     - 0.0 %
     - 208.6 ns
     -
   * - low-threshold valve, 0.85 pF, 56 kohm, 12.5 uA of tails
     - 45.2 %
     - 147.3 ns
     - 142.4 ns
   * - low-threshold valve, 1.2 pF, 46 kohm
     - 25.2 %
     - 176.3 ns
     - 187.3 ns
   * - low-threshold valve, 10 kohm of valve degeneration
     - 24.6 %
     - 165.7 ns
     -
   * - low-threshold valve, 6.25 uA of tails, 0.85 pF, 56 kohm
     - 14.2 %
     - 161.2 ns
     -
   * - the same with the long-channel clamp and the followers on vdd_pa
     - 0.0 %
     - 171.8 ns
     - 219.6 ns
   * - the same, 0.55 pF, 65 kohm
     - 20.5 %
     -
     - 191.4 ns
   * - the same, 0.7 pF, 56 kohm, 22 kohm of degeneration (built until the retune below)
     - 17.8 %
     -
     - 196.7 ns

Halving the tails halves the slew that drives the valve's gate at the
start of a burst, while the degeneration keeps the small-signal
transconductance nearly as it was. The last rows show the trade that is
left: the plant's gain at ss_hot is about a seventh of ff_cold's (0.014
against 0.1 V of drain per uA), so a loop damped for ff_cold is slow at
ss_hot. The built variant meets both rows with little margin, and the
ovp bench's figures at the five corners are in the datasheet.

With the diode under the clamp (below) the ovp bench's settling at ss_hot
moved from 200.0 ns to 200.4 ns, one cycle past its row; at 200.0 ns it
had met the row by less than a cycle. The loop was retuned on the ovp
bench at ss_hot and ff_cold, one signoff sim run of each variant from a
copy of the tree (build/dev of each copy, not kept):

.. list-table::
   :header-rows: 1

   * - Variant (CI side, RZ length, RDG length)
     - Settling at ss_hot
     - Overshoot at ff_cold
   * - 18 um, 60 um, 24 um (before)
     - 200.4 ns
     - 17.0 %
   * - 17 um, 60 um, 24 um
     - 189.4 ns
     - 23.0 %
   * - 16 um, 60 um, 24 um
     - 173.5 ns
     - 29.4 %
   * - 17 um, 72 um, 24 um
     - 191.8 ns
     - 25.5 %
   * - 17 um, 80 um, 24 um
     - 192.3 ns
     - 28.8 %
   * - 17.5 um, 66 um, 24 um
     - 196.3 ns
     - 20.9 %
   * - 18 um, 54 um, 24 um
     - 200.0 ns
     - 17.0 %
   * - 18 um, 60 um, 18 um
     - 186.5 ns
     - 26.1 %
   * - 18 um, 60 um, 12 um
     - 168.6 ns
     - 35.0 %
   * - 18.5 um, 60 um, 12 um
     - 175.1 ns
     - 32.7 %
   * - 17.5 um, 60 um, 30 um
     - 206.9 ns
     - 12.5 %
   * - 17.6 um, 54 um, 24 um
     - 195.9 ns
     - 19.4 %
   * - 17.75 um, 60 um, 24 um (built)
     - 198.0 ns
     - 18.5 %

Every knob moves the pair along one curve: what speeds the final approach
at ss_hot raises the burst's overshoot at ff_cold, where the plant's gain
is about seven times higher. The built point keeps 2 ns and 1.5 % of
margin. A loop whose gain does not follow the plant's spread over the
corners (a valve current set against the drain's sensitivity, or a
gain that falls with the error) would widen both margins; it was not
tried.

The threshold's spread over the corners, read as the drain peak that the
loop holds into 3:1 at 3.6 V (high range, 45 degrees, last 20 of 700
cycles, the mismatch runs of the stress command in the clean-clone CI run
of d2808d6): 6.78 V at ss_hot, 6.89 V at tt, 6.94 V at ss_cold and ff_hot
and 7.02 V at ff_cold, a spread of 0.24 V of drain. The spread comes from
the peak follower, whose Vgs at its short conduction near each peak
differs from its replica's by a temperature-dependent amount, and from the
mid node at the peak, which is why the thick-oxide margin is least at
ff_cold (5.42 V).

The stress runs, 100 cycles long, then failed their own settling check at
tt, ss_cold and ff_cold: near the threshold the integrator pushes only a
few tenths of a uA into the clamp, whose conductance is then small, and
vint kept falling by 2.0 to 3.1 mV over the last 10 cycles (0.3 uA in the
valve at ff_cold). The stress runs now last 200 cycles, and at ff_cold
vint moves by 1.35 mV over the last 10 (stress bench run of ca7435e).

The planted swap of the integrator's inputs was first aimed at the row on
the staircase. With the valve wide open the amplifier is already 2.8 dB
compressed at the staircase's second step at tt, so the compression
bench's measurement refused the run and the row had no figure rather than
a failing one. The fault now falls on a bench of the block alone at rest
(ovpq), where the swapped pair passes 36.8 uA (tt) and 39.7 uA (ff_hot)
into idrv against a row of 0.5 uA.

The clean-clone CI run of 9dba2dc read the stress row's thin-oxide peak at
ff_hot as 1.871 V, against 1.8405 V before the protection: the worst
device was now the protection's clamp MC, a pfet whose drain sat on vss,
so that it held the whole of vint (1.87 V at ff_hot, where vdd is 1.98 V)
source to drain at rest, whatever the RF. The same device held 1.864 to
1.873 V at every phase of the low range at ff_hot in the sweep. A diode-
connected nfet (MCD, 1/1 um) now sits under MC and lifts its drain to
about 0.6 V at the clamp's 6 uA. The stress command at ff_hot then reads
1.830 V (a cell's lower device, as before the protection), and the low
range at 45 degrees 1.808 V (the driver's device) instead of 1.864 V
(signoff sim runs of the stress command, build/dev, not kept). The valve
at rest is unchanged (ovpq idle_ua 0.0756 uA at ff_hot against 0.0782).

The first clean-clone CI run with the protection (ca7435e) missed both
main-function rows: the tx bench refused its off window, whose DC power
fell by 0.066 dB from its first half to its second at tt. The ladder was
switched off at its foot with the amplifier, and its two decoupled taps
then charged towards vdd_pa through 142 kohm, a current of a few uA that
was still falling through the window. The ladder now stays on, 10 uA from
vdd_pa whether the amplifier is on or off, and the off power rises by
about 36 uW at 3.6 V.

Range change into the mismatch
------------------------------

``make vswr-change`` starts each run in the low range into 3:1 at 3.6 V,
3 dB beyond the corner's P1dB drive, moves the range to high after 200
cycles and runs 700 more; it reads the worst device of each oxide in every
cycle after the change. The runs were made on the circuits of 9289298
(build/vswr-change, not kept). Time above the limit, from the change, and
the highest peak:

.. list-table::
   :header-rows: 1

   * - Corner
     - Thick, 0 degrees
     - Thick, 45 degrees
     - Thin, 0 degrees
     - Thin, 45 degrees
   * - tt
     - 78.4 ns, 5.79 V
     - 92.7 ns, 5.96 V
     - 2.9 ns, 2.043 V
     - 2.4 ns, 2.012 V
   * - ss_cold
     - 85.3 ns, 5.84 V
     - 130.6 ns, 6.16 V
     - none, 1.806 V
     - none, 1.853 V
   * - ss_hot
     - none, 5.38 V
     - 67.3 ns, 5.57 V
     - 2.9 ns, 2.028 V
     - 2.4 ns, 2.014 V
   * - ff_hot
     - 67.3 ns, 5.73 V
     - 76.3 ns, 5.67 V
     - 2.0 ns, 1.986 V
     - none, 1.946 V
   * - ff_cold
     - 66.5 ns, 6.23 V
     - 70.6 ns, 6.35 V
     - 2.0 ns, 1.999 V
     - 1.6 ns, 1.965 V

The thick-oxide excursion is the burst start's: in the low range the
drain peak stays under the threshold and the protection rests, so after
the change the loop starts from rest while group B's bias comes up. The
thin-oxide excursion is new and does not come from the mismatch. Group B's
lower devices rest in the low range with their mid nodes held by leakage
(1.45 V at tt in this run, where gate_b, held by the switch, swings by
0.08 V and their gate-to-drain peak is already 1.77 V). When the
interstage's switch opens, gate_b carries the RF swing at once while its
bias is still rising from 0 V, so in the first six cycles it falls to
-0.36 V under a mid node that has not yet been pulled down (1.46 V), and
the gate-to-drain voltage of those devices reaches 2.04 V (tt, cycles 202
and 203, about 1 ns after the change).
The same mechanism acts into 50 ohm, which was not run. The ramp
sequencer, which changes the drive rather than the range, does not remove
it; a switch that opens over the bias's rise time would.

Run length of the vswr bench
----------------------------

At 500 cycles the vswr bench refused two corners. At ss_hot (high range,
0 degrees) the protection's integrator node vint still moved by 2.9 mV
over the last 10 cycles: the plant's gain is least there and the loop's
final approach is slow. At ss_cold (low range, 0 degrees) the idle cells'
mid nodes (cells 8 to 15) still moved by 2.1 mV. One 900-cycle run of
each, read back at every 50 cycles with the bench's own settling check
(signoff sim runs of the vswr bench, build/dev, not kept), passes from
600 cycles at ss_hot and from 600 cycles at ss_cold, with 1.0 and 1.7 mV
at 700 cycles. The bench now runs 700 cycles.

The idle mid nodes are held only by the leakage of their cells, and they
creep long after the bench's check passes. A 3000-cycle run of the low
range at ss_cold and 0 degrees (VSWR_RANGES=low VSWR_CYCLES=3000, signoff
sim of the vswr bench) shows cell 12's mid node at 1.339 V after 100
cycles, 1.216 V after 700, 1.146 V after 1500 and 1.142 V from 2500 on.
Over that fall the thick-oxide peak stays at 5.18 V (5.183 V at 900
cycles, 5.181 V at 3000) and the thin-oxide peak falls from 1.492 to
1.442 V, as the idle cells' lower devices see less of their mid node. A
700-cycle run therefore reads both peaks at or above their settled
values.

Rows before and with the protection
-----------------------------------

Each locked row's worst figure in the clean-clone CI run of 70bf149, the
last before tropa_ovp, against the clean-clone CI run of 9289298, whose
circuits differ from it only by tropa_ovp and its instance in tropa_rf:

.. list-table::
   :header-rows: 1

   * - Row
     - 70bf149
     - 9289298
   * - p1db_high
     - 12.13 dBm (ss_hot)
     - 12.07 dBm (ss_hot)
   * - p1db_high_mismatch
     - 13.28 dBm
     - 13.22 dBm
   * - pae_at_p1db
     - 28.1 % (ss_hot)
     - 27.7 % (ss_hot)
   * - pae_at_p1db_stretch
     - 32.1 % (tt)
     - 31.7 % (tt)
   * - gain_high
     - 20.62 dB (ff_hot)
     - 20.59 dB (ff_hot)
   * - s11_high, s11_low
     - -14.3, -15.2 dB (ff_cold)
     - -14.4, -15.2 dB (ff_cold)
   * - stability_k, stability_delta
     - 3.52, 0.908 (ff_cold)
     - 3.50, 0.908 (ff_cold)
   * - low_range_drop
     - 5.17 to 6.84 dB
     - 5.13 to 6.82 dB
   * - stress_thin_oxide
     - 1.841 V (ff_hot)
     - 1.830 V (ff_hot)
   * - stress_thick_oxide
     - 5.130 V (ff_cold)
     - 5.066 V (ff_cold)
   * - quiescent_power
     - 30.0 mW (tt)
     - 30.1 mW (tt)
   * - bias_loop_stability, bias_startup
     - 0.41 %, 105 ns
     - 0.41 %, 105 ns
   * - main_function_typical, main_function
     - 22.9 dB, 21.1 dB (ff_hot)
     - 22.8 dB, 21.0 dB (ff_hot)
   * - model_agreement
     - 0.087 dB (ss_cold)
     - 0.090 dB (ss_cold)
   * - logic rows
     - all met, 22.07 ns and 0.135 ns of slack
     - the same

The protection takes at most 0.49 uA from idrv over the staircase
(ff_cold, pcomp's ovp_step figures) and 0.29 uA at the stress drive, 1 %
of the driver's 50 uA reference, yet P1dB falls by 0.06 dB and PAE by 0.4
points at tt and ss_hot. A pcomp run of 70bf149 at tt and ss_hot on this
machine (signoff sim, build/dev of a worktree, not kept) reproduces the
old figures (13.59 and 12.13 dBm, 32.05 and 28.08 %), so the change is the
protection's. Its small-signal gain at tt falls by 0.04 dB (22.78 to 22.75
dB) while the valve passes 0.007 uA, so the loss comes from the block's
presence, not from its action: the 1:4 divider's MIM on the drain and the
block's DC draw (48 uA from vdd and 10 uA from vdd_pa at tt, against about
71 mW of DC power at P1dB) are its two loads. Which one dominates was not
run apart. Both stress rows read lower (by 11 and 64 mV); their runs now
last 200 cycles (100 before), and which of the two changes moved them was
not run apart either.

CI time with the protection
---------------------------

The clean-clone CI run of 86fd04b took 34 min 52 s, and the landing's own
run 37 min. A clean-clone run of 9dba2dc, with the vswr bench at three
phases a corner and the three sign-off configurations side by side, took
28 min 0 s and failed. From its run folders (the times at which each run's
files were written):

- signoff runs a configuration's benches in the order of its rows, and the
  rows of the locked limits file come first. The vswr rows were the
  project's last, so the five vswr commands started 871 s into the tropa
  run, each took 631 to 682 s with only five of the eight cores busy, and
  the spec check took 1576 s. The mismatch runs now follow the 50 ohm runs
  inside the stress command, whose rows come fourth among the locked ones,
  and they share its staircase, one fewer a corner.
- The switch-polarity fault reran the model bench at five corners (about
  230 s each), and the faults ran after every row. It now falls on
  range_current_ratio, a new row of the dc bench (30 to 45 s a corner),
  and the fault stage took 86 s.
- The flow bench failed within a second: make check now runs the three
  configurations with make -j3, and the OpenROAD flow's make took the job
  server from MAKEFLAGS and ran its stages out of order ("No rule to make
  target ... 2_1_floorplan.sdc"). The flow bench now runs its make without
  the caller's MAKEFLAGS, MFLAGS and MAKELEVEL.

Moving the vswr rows onto the stress command left the vswr bench with no
row, and so with no row's vdd_pa = 3.6 V: the first ``make vswr-change``
after the move started its runs at each corner's own vdd_pa (3.3 V at tt,
3.0 V at the slow corners), which the bench's supply check accepts, since
it compares the run with the corner. The runs were stopped before any
ended. The mismatch runs now refuse any vdd_pa other than 3.6 V, and both
vswr make targets pass --at vdd_pa=3.6 to signoff sim.

With these, the clean-clone CI runs of 9289298 and d2808d6 took 23 min 34 s
and 24 min 52 s and ended SIGNOFF PASS on all three configurations; the
tropa configuration's rows took 1,320 and 1,390 s, the stress commands
(staircase, two 50 ohm runs and three mismatch runs) being the longest.

Eight-phase sweep with the protection
-------------------------------------

The vswr bench at all eight phases in both ranges at the five corners, on
the circuits of fc46a1b with the bench's 700-cycle runs (3d8b968's bench,
run from the working tree before that commit). ``make vswr-sweep``, then
one signoff sim of all eight phases a corner, measured the high range and
the low range at 0 degrees and then hit signoff's 30-minute time-out; the
other seven low-range phases were run by four signoff sim calls of the
same bench with VSWR_RANGES=low and two phases each, and
benches/vswr_table.py joined the five folders into one table of 80
measured runs, none refused. The make target now runs the phases in groups
of two. The diode under the protection's clamp and the integrator's
smaller capacitor (below) came after the sweep; neither moves the
threshold, and the vswr runs of the CI run in the README, at the worst
phases, are on the final circuit. Drives are 3 dB beyond each corner's P1dB drive at 3.6 V: -4.80
dBm (tt), -5.76 dBm (ss_cold), -4.65 dBm (ss_hot), -3.48 dBm (ff_hot) and
-6.42 dBm (ff_cold).

Thick-oxide peak, V:

.. list-table::
   :header-rows: 1

   * - Corner, range
     - 0
     - 45
     - 90
     - 135
     - 180
     - 225
     - 270
     - 315
   * - tt, high
     - 5.17
     - 5.23
     - 5.17
     - 4.06
     - 3.48
     - 4.23
     - 4.72
     - 5.06
   * - tt, low
     - 4.96
     - 4.58
     - 3.95
     - 3.45
     - 3.43
     - 3.79
     - 4.02
     - 4.63
   * - ss_cold, high
     - 5.23
     - 5.36
     - 5.26
     - 4.53
     - 3.63
     - 4.21
     - 4.80
     - 5.11
   * - ss_cold, low
     - 5.18
     - 4.96
     - 4.21
     - 3.60
     - 3.25
     - 3.67
     - 4.02
     - 4.61
   * - ss_hot, high
     - 4.98
     - 5.06
     - 4.95
     - 3.87
     - 3.17
     - 3.85
     - 4.32
     - 4.79
   * - ss_hot, low
     - 4.53
     - 4.32
     - 3.78
     - 3.34
     - 3.27
     - 3.56
     - 3.79
     - 4.08
   * - ff_hot, high
     - 5.16
     - 5.19
     - 4.75
     - 3.70
     - 3.65
     - 4.18
     - 4.71
     - 5.05
   * - ff_hot, low
     - 4.72
     - 4.29
     - 3.76
     - 3.34
     - 3.59
     - 3.88
     - 4.08
     - 4.62
   * - ff_cold, high
     - 5.39
     - 5.42
     - 5.33
     - 4.20
     - 3.83
     - 4.58
     - 5.15
     - 5.30
   * - ff_cold, low
     - 5.40
     - 4.89
     - 4.17
     - 3.60
     - 3.64
     - 4.05
     - 4.55
     - 5.20

Thin-oxide peak, V:

.. list-table::
   :header-rows: 1

   * - Corner, range
     - 0
     - 45
     - 90
     - 135
     - 180
     - 225
     - 270
     - 315
   * - tt, high
     - 1.735
     - 1.694
     - 1.742
     - 1.680
     - 1.643
     - 1.762
     - 1.836
     - 1.800
   * - tt, low
     - 1.769
     - 1.748
     - 1.674
     - 1.617
     - 1.614
     - 1.612
     - 1.638
     - 1.704
   * - ss_cold, high
     - 1.643
     - 1.605
     - 1.587
     - 1.575
     - 1.536
     - 1.643
     - 1.728
     - 1.709
   * - ss_cold, low
     - 1.524
     - 1.675
     - 1.598
     - 1.528
     - 1.480
     - 1.458
     - 1.514
     - 1.583
   * - ss_hot, high
     - 1.808
     - 1.745
     - 1.772
     - 1.687
     - 1.668
     - 1.767
     - 1.849
     - 1.881
   * - ss_hot, low
     - 1.801
     - 1.811
     - 1.755
     - 1.705
     - 1.669
     - 1.649
     - 1.661
     - 1.712
   * - ff_hot, high
     - 1.828
     - 1.798
     - 1.869
     - 1.863
     - 1.868
     - 1.868
     - 1.927
     - 1.888
   * - ff_hot, low
     - 1.841
     - 1.864
     - 1.873
     - 1.873
     - 1.873
     - 1.872
     - 1.863
     - 1.842
   * - ff_cold, high
     - 1.674
     - 1.665
     - 1.692
     - 1.693
     - 1.711
     - 1.737
     - 1.782
     - 1.717
   * - ff_cold, low
     - 1.737
     - 1.736
     - 1.731
     - 1.727
     - 1.724
     - 1.723
     - 1.725
     - 1.731

Output power into the 150 ohm behind the line, dBm:

.. list-table::
   :header-rows: 1

   * - Corner, range
     - 0
     - 45
     - 90
     - 135
     - 180
     - 225
     - 270
     - 315
   * - tt, high
     - 11.7
     - 12.5
     - 14.5
     - 13.9
     - 13.2
     - 12.9
     - 12.5
     - 11.9
   * - tt, low
     - 9.3
     - 8.4
     - 7.0
     - 6.0
     - 5.7
     - 6.2
     - 7.4
     - 8.8
   * - ss_cold, high
     - 12.0
     - 12.7
     - 14.1
     - 14.9
     - 14.1
     - 13.6
     - 13.2
     - 12.4
   * - ss_cold, low
     - 10.5
     - 10.0
     - 8.4
     - 7.0
     - 6.4
     - 6.7
     - 7.8
     - 9.4
   * - ss_hot, high
     - 11.8
     - 12.3
     - 13.7
     - 12.7
     - 11.9
     - 11.8
     - 11.9
     - 12.0
   * - ss_hot, low
     - 8.1
     - 7.2
     - 5.4
     - 4.0
     - 3.5
     - 3.8
     - 5.0
     - 6.8
   * - ff_hot, high
     - 11.5
     - 12.6
     - 13.7
     - 12.9
     - 12.4
     - 12.1
     - 11.8
     - 11.4
   * - ff_hot, low
     - 8.0
     - 7.0
     - 5.8
     - 5.2
     - 5.2
     - 5.9
     - 7.1
     - 8.1
   * - ff_cold, high
     - 11.6
     - 12.7
     - 15.0
     - 14.7
     - 14.0
     - 13.2
     - 12.6
     - 11.6
   * - ff_cold, low
     - 10.4
     - 9.7
     - 8.7
     - 8.0
     - 7.9
     - 8.5
     - 9.4
     - 10.2

Every run meets both rows. In the high range the protection holds the
drain near its threshold wherever the load would lift it (0 to 90 and 315
degrees), and 45 degrees gives the thick-oxide peak at every corner
(5.42 V at ff_cold). The thin-oxide peak comes from the low-impedance side
(270 degrees, 315 at ss_hot), where the drain swings less, the protection
rests and the cells carry more current: 1.927 V at ff_hot, the least
margin of the sweep. In the low range 0 degrees gives the thick-oxide peak
at every corner (5.40 V at ff_cold), and the thin-oxide peak stays at or
below 1.873 V, where at ff_hot it is the protection's own clamp device
(xovp.xmc), which holds nearly the whole vdd at every phase. The vswr bench
in CI therefore runs 45 and 270 degrees (315 at ss_hot) in the high range
and 0 degrees in the low range.

Eight-phase sweep without the protection
----------------------------------------

``make vswr-sweep`` ran once on the amplifier before tropa_ovp was added
(the vswr bench at 200 cycles a run, 81 minutes on one core). The
thick-oxide peak, V, at each phase of the 3:1 load, 3.6 V, 3 dB beyond each
corner's P1dB drive:

.. list-table::
   :header-rows: 1

   * - Corner, range
     - 0
     - 45
     - 90
     - 135
     - 180
     - 225
     - 270
     - 315
   * - tt, high
     - 5.83
     - 6.03
     - 5.27
     - 4.09
     - 3.48
     - 4.22
     - 4.74
     - 5.34
   * - tt, low
     - 4.97
     - 4.56
     - 3.94
     - 3.46
     - 3.43
     - 3.79
     - 4.02
     - 4.69
   * - ss_cold, high
     - 5.89
     - 6.23
     - 5.85
     - 4.55
     - 3.67
     - 4.20
     - 4.79
     - 5.38
   * - ss_cold, low
     - 5.24
     - 4.94
     - 4.20
     - 3.61
     - 3.27
     - 3.67
     - 4.00
     - 4.69
   * - ss_hot, high
     - 5.37
     - 5.59
     - 4.96
     - 3.89
     - 3.20
     - 3.85
     - 4.32
     - 4.87
   * - ss_hot, low
     - 4.56
     - 4.30
     - 3.76
     - 3.34
     - 3.27
     - 3.56
     - 3.78
     - 4.14
   * - ff_hot, high
     - 5.76
     - 5.74
     - 4.77
     - 3.73
     - 3.65
     - 4.17
     - 4.76
     - 5.33
   * - ff_hot, low
     - 4.72
     - 4.28
     - 3.76
     - 3.35
     - 3.59
     - 3.87
     - 4.12
     - 4.66
   * - ff_cold, high
     - 6.33
     - 6.48
     - 5.50
     - 4.24
     - 3.83
     - 4.58
     - 5.23
     - 5.83
   * - ff_cold, low
     - 5.41
     - 4.88
     - 4.17
     - 3.62
     - 3.64
     - 4.04
     - 4.59
     - refused

With the line ahead of the resistor the worst phase is 45 degrees in the
high range at four corners (0 degrees at ff_hot), and 0 degrees in the low
range at every corner. The thin-oxide peak reaches 2.01 V at ff_hot and
45 degrees. The architecture's figures, from an R with an L or C, put the
worst near 315 and 0 degrees, because that load is right at the
fundamental alone. The vswr bench in CI then ran 0 and 45 degrees.

The low range at ff_cold and 315 degrees was refused: the idle cells' mid
nodes (cells 8 to 15) still fell by 0.6 mV a cycle after 200 cycles. Run
alone for 1000 cycles, they settle after about 700 cycles, 0.25 V lower,
and the idle cascodes' Vds rises from 4.91 to 5.06 V. At 0 degrees the same
nodes still drift by about 10 mV per 200 cycles after 1000 cycles. Those
nodes are held only by the cells' own leakage while their lower devices are
off, so a low-range run reads a thick-oxide peak that is still rising. The
vswr bench runs 500 cycles and refuses a run whose levels move by more
than 2 mV over its last 10 cycles.

The section above repeats the sweep with the protection in place, and the
vswr bench's phases now come from it.

Ramp sequencer
--------------

The idrv diode keeps its full current at every code, and the driver's
current steps by switching segments of its pfet load. Each segment's gate
joins idrv through a pass pfet when its step line is high and is held at
vdd by a hold-off pfet when it is low. The cumulative widths were first sized
from a code sweep at tt for about 2 dB of output a code (70, 73, 80, 87,
95, 104, 114, 125, 139, 156, 178, 208, 212, 245 and 360 fingers of 1.2 um
at codes 1 to 15, with a floor of 22 fingers at code 0 alone); the widths
of this release and the feedback legs that share the steps are in Input
match at the lower pwr ceilings, below. Below code 13 the replica's feed is one 12.5 uA unit, and
units at codes 13, 14 and 15 bring it to 50 uA, so the cells' bias carries
the last three codes and the driver's current the rest. The faults met on
the way, each with its cause and fix:

- With the load at L = 1 um, as before the ramp, the driver's current took
  138 ns to settle to 1 % of a code step at ss_cold (ramp bench), because
  each segment's gate charges from idrv. The load now has L = 0.6 um. The
  slowest step then takes 66.6 ns (ss_cold), and driver_current reads
  -7.1 to +8.7 % (ff_hot) of its 10 % row.
- The pass pfets first had their wells on vdd. idrv falls to 0.61 V at
  ss_cold, and the body effect raised the pass's threshold until the last
  20 mV of a segment's gate took about 100 ns. The well of each pass now
  sits on its segment.
- With the driver off at code 0, the drive reached drv_out through Rf
  (240 ohm), and code 0 lay only about 19 dB below code 15, above code 1,
  where the driver's inverting gain began to cancel that path. A floor
  segment of 22 fingers (26.4 um, 6 % of the load) is on at code 0 alone.
  Its gm comes near 1/Rf, so the two paths nearly cancel, and code 0 now
  lies 36.1 dB (ff_hot) to 44.7 dB (ss_hot) below code 15 in the ramp
  sweep below.
- With no replica feed at code 0, replica_d started from zero and the
  first step took 174 ns. A 2.5 uA floor (an nfet of 2/2.5 um under a
  switch on step1_n) now feeds the replica at code 0 alone, which keeps
  replica_d near its operating point and code 0 below code 1.
- The replica loop's dominant capacitor (C2 of tropa_bias) of 0.8 pF left
  the replica too slow for a step at its low feed. It is now 0.2 pF, and
  bias_loop_stability reads 0.72 %.

The runs named in this section are signoff sim runs of the ramp, bias and
drv benches and of a code sweep deck in build/dev, which were not kept.

Two planted faults stopped applying once the ramp's ports were added to
tropa_rf and the output match was resized (rf_switch_polarity and
osm_co_digit: the patches' context no longer matched), so the fault stage
would have failed on the patch rather than on its row. Both were made
again on the present netlists. The switch fault now falls on the crossings'
single low-range run, which reads a drop of -2.0 dB with it at tt (signoff
sim of the low bench on a patched copy, not kept).

The tx bench first ran through the ramp down to the release with trtol=1
(4.95 us), about 30 minutes at tt on a loaded machine. It now ends after its
return window at the default trtol. Its windows then read 0.10 dB below the
trtol=1 run at tt (22.91 against 23.02 dB), far inside the 14 dB rows. A
stop and resume that set trtol=1 only for the bursts did not take the new
tolerance, and was dropped.

Ramp sweep
----------

This section records the first ramp, before the driver's feedback legs;
the sweep of this release is in Input match at the lower pwr ceilings,
below. The model bench was run with all sixteen ramp codes at the five
corners by ``make ramp-sweep RAMP_JOBS=3`` (run build/ramp-sweep, on the
schematic, with the bench of 2eeccfd run from the working tree before that
commit).
At each code the whole amplifier runs in the high range at the corner's
P1dB drive, starting from that code's own operating point, and its output
is read over the last 20 of 60 cycles (of 120 at code 0).

Output power at each code, dBm:

=========  =======  =======  =======  =======  =======
Code       tt       ss_cold  ss_hot   ff_hot   ff_cold
=========  =======  =======  =======  =======  =======
drive      -8.53    -9.80    -8.61    -6.84    -9.75
0          -27.88   -30.42   -32.70   -22.72   -24.57
1          -8.44    -6.47    -10.29   -17.98   -4.65
2          -7.53    -5.63    -9.46    -16.32   -3.76
3          -5.61    -3.84    -7.66    -13.28   -1.92
4          -3.92    -2.26    -6.06    -10.69   -0.33
5          -2.23    -0.67    -4.43    -8.21    1.23
6          -0.58    0.86     -2.82    -5.84    2.72
7          0.99     2.32     -1.26    -3.59    4.13
8          2.46     3.68     0.22     -1.46    5.42
9          4.03     5.12     1.80     0.78     6.78
10         5.56     6.53     3.37     2.97     8.10
11         7.11     7.94     4.97     5.16     9.43
12         8.67     9.33     6.59     7.32     10.74
13         10.18    10.60    8.38     9.40     11.84
14         11.77    11.94    10.16    11.42    13.07
15         13.41    13.37    12.00    13.39    14.37
=========  =======  =======  =======  =======  =======

=========================================  =======  =======  =======  =======  =======  ===========
Figure                                     tt       ss_cold  ss_hot   ff_hot   ff_cold  Limit
=========================================  =======  =======  =======  =======  =======  ===========
span, code 0 to 15 (dB)                    41.29    43.79    44.69    36.11    38.94    25 or more
largest step within 20 dB of code 15 (dB)  1.69     1.80     1.84     2.25     1.84     3
codes of that step                         4, 5     2, 3     14, 15   6, 7     2, 3
falls between neighbouring codes           0        0        0        0        0        0
=========================================  =======  =======  =======  =======  =======  ===========

The output rises with the code at every corner, and the steepest step near
full output is at ff_hot, where the span is also the shortest. Code 0 lies
19 to 24 dB below code 1 at four corners. At ff_hot the gap is 4.7 dB,
but code 1 there is already 31.4 dB below code 15.

Output at the ceiling of each pwr setting, dBm (the same runs):

=========  =======  =======  =======  =======  =======  =======
pwr        Ceiling  tt       ss_cold  ss_hot   ff_hot   ff_cold
=========  =======  =======  =======  =======  =======  =======
3          15       13.41    13.37    12.00    13.39    14.37
2          11       7.11     7.94     4.97     5.16     9.43
1          8        2.46     3.68     0.22     -1.46    5.42
0          5        -2.23    -0.67    -4.43    -8.21    1.23
=========  =======  =======  =======  =======  =======  =======

The first five-corner run of the model bench on c880ac1 (run
build/dev/model5) stopped at code 0 at every corner. Its output rose by
0.26 to 0.68 dB from cycles 21-40 to 41-60, against the bench's settling
limit of 0.05 dB. In the sweep it rises by 0.04 dB or less from cycles
61-80 to 81-100 (ss_hot is the slowest), so code 0 now runs 120 cycles,
both on the whole amplifier and on the halves that fit the model. The
halves at codes 1 and 2 moved by up to 0.077 dB between cycles 21-30 and
31-40 (ss_hot), and they now run 60 cycles.

In CI the model is fitted at codes 0, 1, 2, 5, 8, 11 and 15 at every
corner. The whole amplifier runs at those codes and at the corner's own
limiting pair from the sweep, which for that ramp were 4 and 5 at tt, 2
and 3 at ss_cold and ff_cold, 14 and 15 at ss_hot and 6 and 7 at ff_hot,
where the model is compared but not fitted. The earlier list (0, 4, 5, 8, 11, 14 and 15) held
the limiting pair at tt and ss_hot only. The model runs linearly in dB
between its fitted codes, so through that list it missed codes 1 to 3 by
up to 16.9 dB (code 1 at ss_cold). Fitted at CI's codes alone, the model
lies within 0.30 dB of the transistors at every code and corner of the
sweep (code 3 at ff_hot, build/ramp-sweep/ramp_model.csv).

The five-corner run of 2eeccfd (run build/dev/model5c, three corners at a
time on a shared 8-core machine) met every model and ramp row, and its
span and largest step equal the sweep's at every corner:

=========================================  =======  =======  =======  =======  =======  ===========
Figure                                     tt       ss_cold  ss_hot   ff_hot   ff_cold  Limit
=========================================  =======  =======  =======  =======  =======  ===========
model_ramp (dB)                            0.089    0.143    0.058    0.126    0.185    0.5
code of the largest ramp error             4        3        14       7        3
wall time of the corner (s)                696      714      710      651      612
of which the ramp codes (s)                371      363      377      328      293
=========================================  =======  =======  =======  =======  =======  ===========

Each code costs one whole-amplifier run (15 to 37 s at 60 cycles, 34 to
46 s at code 0) and, where the model is fitted, one run of the halves (15
to 24 s at 40 cycles, 19 to 30 s at 60 and 36 to 56 s at code 0).
The rest of the bench, which did not change, took 319 to 351 s a corner
in that run, against 248 to 268 s in the run of c880ac1, so the machine's
load moved every figure by about 30 %. The whole amplifier's runs keep 60
cycles, because from code 1 up their last 20 cycles lie within 0.042 dB of
the 20 before (codes 10 to 12 at ff_hot), which leaves little of the
settling limit for shorter runs.

.. image:: plot_ramp.png

The model's ramp envelope at tt at the P1dB drive, up from code 0 to 15
and back down until bias_en falls, made by ``make model-record`` (run
build/model/record) on c280dbd, with the feedback legs. The curve comes from the model, fitted at
CI's codes, and not from transistors. The model holds the output at the
isolation for the bias's settling time (1 us) after bias_en rises, which
hides codes 0 to 7 of the ramp up.

Devices read by the stress figures
----------------------------------

The stress and vswr figures take their devices from the fixture's xdut line,
flattened through the cells that signoff gives the run and the levels above
them. Since the ramp steps were added the fixture continues that line over
two more lines, and the stress command then stopped with a Python error
before its first 50 ohm run, at every corner; the rows failed for want of a
figure. The line is now read with its continuations, and a test of the
fixture and of the project's own netlists checks that every MOS line of
every block is read once, with tropa_cell counted for each of the sixteen
cells.

On the extracted core the stress log reads 327 thin-oxide devices (281
nfet_01v8, 2 nfet_01v8_lvt, 1 pfet_01v8 and 43 pfet_01v8_lvt) and 172
thick-oxide devices (150 nfet_g5v0d10v5 and 22 pfet_g5v0d10v5), which is
every MOS of tropa_rf, each judged against its own oxide's limit. The
thin pfets are the driver's load and mirror, the ramp DAC's passes and the
protection's mirrors, valve and clamp. Before the change to the ramp DAC's
hold-offs below, 16 of the thick pfets were pfet_01v8.

Stress at the ramp codes
------------------------

Below code 13 the ramp DAC switches the cells' replica units off and leaves
the replica on its 2.5 uA floor, so the cells' bias falls while the driver
still carries most of its load segments (design review DR16). The stress
command therefore runs the high range at lower codes as well as at code 15.
``make stress-codes`` runs every code from 0 to 14 into 50 ohm at the five
corners, 3.6 V, 3 dB beyond each corner's high-range P1dB drive, and
benches/stress_table.py gathers the peaks from the command logs.

The first sweep, on the circuits of c880ac1 at ff_hot, ff_cold and ss_hot
(build/stress-codes-thin-holders, not kept), read the whole of vdd at every
code: 1.98 V at the fast corners and 1.62 V at ss_hot, on the ramp DAC's
thin hold-offs (see the next section). With the hold-offs thick and M22 of
tropa_bias at 20 um (the second attempt of the next section, not kept),
``make stress-codes`` with STRESS_JOBS=3 gave the following table
(build/stress-codes-attempt2/stress_codes.csv, about 18 minutes a corner
on one core). Code 15 is the high-range run, and lv and hv are the thin- and
thick-oxide peaks in V:

======  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Code    tt lv       tt hv       ss_cold lv  ss_cold hv  ss_hot lv   ss_hot hv   ff_hot lv   ff_hot hv   ff_cold lv  ff_cold hv
======  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
0       1.403       3.031       1.263       3.142       1.387       3.020       1.696       2.926       1.526       3.052
1       1.381       3.029       1.255       3.137       1.362       3.018       1.609       2.926       1.522       3.043
2       1.385       3.028       1.259       3.135       1.367       3.018       1.612       2.927       1.525       3.040
3       1.393       3.025       1.267       3.130       1.377       3.016       1.617       2.926       1.533       3.030
4       1.401       3.020       1.275       3.122       1.387       3.014       1.623       2.926       1.540       3.018
5       1.410       3.013       1.283       3.110       1.397       3.010       1.629       2.925       1.548       3.000
6       1.421       3.002       1.291       3.093       1.407       3.003       1.636       2.922       1.557       3.053
7       1.431       2.986       1.300       3.072       1.417       2.994       1.643       2.916       1.566       3.204
8       1.444       2.966       1.308       3.127       1.428       2.982       1.651       2.907       1.575       3.373
9       1.458       3.133       1.319       3.315       1.440       2.962       1.661       2.890       1.587       3.584
10      1.475       3.339       1.334       3.538       1.454       3.036       1.673       2.979       1.599       3.829
11      1.494       3.594       1.365       3.812       1.470       3.238       1.687       3.235       1.613       4.116
12      1.516       3.901       1.401       4.133       1.489       3.490       1.702       3.568       1.629       4.420
13      1.533       4.119       1.424       4.329       1.502       3.707       1.722       3.862       1.644       4.583
14      1.557       4.410       1.462       4.615       1.531       4.008       1.742       4.205       1.661       4.815
15      1.611       4.778       1.514       4.964       1.582       4.373       1.758       4.619       1.680       5.156
======  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========

Both peaks are highest at code 15 at every corner. The thin peak rises with
the code from code 1 up, and code 0 reads a little above codes 1 and 2,
since its floor segment (26.4 um) is wider than segment 1's first share.
Up to code 7 the thick peak stays within 0.16 V of its value at code 0. The low cell bias does
not meet a full driver swing: the same steps that take the replica units
off also take the driver's load segments off, so the driver's current and
swing fall with the code. The kept circuit's M22 of 14 um lifts the thin
peaks by 0.01 to 0.13 V over this table at codes 12 and 15 (runs of the
next section).

CI runs code 12 besides code 15 (STRESS_CODES in benches/stress.py). It is
the highest code at the low cell bias, the one at which a change to the
replica units or the driver's segments would first show the case of DR16,
and it costs one 200-cycle run a corner (about 55 s). A second code would
add nothing that the table shows, so CI keeps one. The low range at lower
codes is not run. Its driver swing falls with the code in the same way.

The 3:1 runs stay at code 15. The protection acts on the driver's
reference alike at every code, and into 50 ohm both peaks are lower at every
code below 15, so no 3:1 run at a lower code is in CI or was kept.

Thin-oxide margin at ff_hot
---------------------------

The first ``make stress-codes`` sweep, on the circuits of c880ac1
(build/stress-codes-thin-holders), read 1.982 V on the thin oxide at ff_hot
and 1.985 V at ff_cold, over the row's 1.95 V. The worst device was
xdut.xramp.xmh0, a pfet_01v8 hold-off of the ramp DAC. Each hold-off pulls
its load segment's gate to vdd while its step is off, and its own gate then
sits at vss, so it holds the whole of vdd (1.98 V at the fast corners) gate
to drain at rest, whatever the RF. Segment 0's hold-off is on at every code
above 0, and the others below their own codes. Behind it, at 1.841 V, came
the lower devices of cells 0 to 7 in the high range, gate to drain, the
device of the 1.830 V recorded before the ramp DAC. At the drain peak their
mid node stood at 1.785 V while gate_a fell to -0.055 V. The mid node at the
drain peak was 1.785 V at ff_hot, 1.716 V at ss_hot and 1.684 V at ff_cold,
above the architecture's budget of 1.4 to 1.6 V. Third came the driver's
pfet load XML1, source to drain, 1.798 V in the low range, where drv_out
falls to 0.182 V.

Three attempts were run, each as signoff sim of the stress command at
ff_hot, ff_cold and ss_hot (3.6 V, STRESS_MISMATCH=off, code 12 with code
15) and of pcomp at tt, ss_hot and ss_cold, and then into 3:1 at the
corners that limit the vswr rows:

1. The sixteen hold-offs as pfet_g5v0d10v5, 5 um at L = 0.5 um, which pass
   the 68 uA of the 1 um thin device at ss_cold.
2. The first, with M22 of tropa_bias (the high range's mid-node diode) at
   20 um in 10 fingers instead of 14 um in 7. The diode alone falls by
   0.11 V at tt, 0.12 V at ff_hot and 0.13 V at ss_hot at its 300 uA.
3. The first, with M22 at 18 um in 9 fingers (0.08 to 0.09 V lower at the
   same corners).

.. list-table::
   :header-rows: 1

   * - Figure
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - Thin oxide, ff_hot
     - 1.842 V (cells' lower devices)
     - 1.785 V (XML1, low range)
     - 1.790 V (XML1, low range)
   * - Cells' lower devices, ff_hot
     - 1.842 V
     - 1.686 V
     - 1.732 V
   * - Mid node at the drain peak, ff_hot
     - 1.785 V
     - 1.637 V
     - 1.679 V
   * - Thin oxide, ss_hot
     - 1.730 V
     - 1.715 V
     - 1.717 V
   * - Thick oxide, ff_cold
     - 5.127 V
     - 5.156 V
     - 5.151 V
   * - Thin oxide into 3:1, ff_hot, 270 degrees
     - 1.938 V
     - 1.794 V
     - not run
   * - Thick oxide into 3:1, ff_cold, 45 degrees
     - 5.431 V
     - 5.520 V
     - not run
   * - Thick oxide into 3:1, ss_cold, 45 degrees
     - 5.464 V
     - 5.563 V
     - 5.537 V
   * - P1dB, tt
     - 13.41 dBm
     - 13.22 dBm
     - 13.29 dBm
   * - PAE at P1dB, tt
     - 31.09 %
     - 30.41 %
     - 30.67 %
   * - P1dB, ss_hot
     - 12.00 dBm
     - 11.85 dBm
     - 11.91 dBm
   * - PAE at P1dB, ss_hot
     - 27.27 %
     - 26.87 %
     - 27.06 %
   * - h3, ss_cold
     - -32.03 dBc
     - -32.36 dBc
     - -32.25 dBc
   * - 50 ohm stress runs
     - build/dev/r27_attempt1_stress
     - build/dev/r27_attempt2_stress
     - build/dev/r27_attempt3_stress
   * - 3:1 runs
     - build/dev/r27_kept_stress_a, build/dev/r27_kept_stress_b
     - build/dev/r27_attempt2_full_stress
     - build/dev/r27_attempt3_vswr
   * - pcomp runs
     - build/dev/r27_attempt1_pcomp
     - build/dev/r27_attempt2_pcomp
     - build/dev/r27_attempt3_pcomp

The first attempt is kept, and the 0.15 V margin is not reached: the row
reads 1.842 V at ff_hot, 0.108 V inside its limit. The second attempt met
every 50 ohm row at the five corners (build/dev/r27_attempt2_rows: gain,
match, stability, drop, quiescent power, bias and ramp settling), but it
failed vswr_thick_oxide at ss_cold and ff_cold. Into 3:1 at 45 degrees the
protection holds the drain at its threshold, so whatever the mid node loses
at the drain peak the cascode gains, and the mid-node target moves the 3:1
peaks of both oxides at once. On the kept circuit the cells' mid node
reaches 1.938 V at ff_hot into 3:1 at 270 degrees (thin oxide, 12 mV inside
the limit), and the cascode holds 5.464 V at ss_cold at 45 degrees (36 mV
inside), so no target leaves 0.15 V on the thin oxide at ff_hot in 50 ohm
without failing one of the vswr rows. The target diode itself reads 1.185 V
at ff_hot and 1.092 V at ff_cold at its 300 uA, and that spread between the
hot and the cold corner is what separates the two limits.

The hold-offs' change moves the ramp step bench by 0.07 ns at ss_cold
(67.34 ns against 67.27 ns, build/dev/r27_attempt1_ramp and
build/dev/r27_before_ramp). The segment gates sit at DC under RF, and the
stress command's other peaks move by 1 mV or less (4.583 against 4.582 V on
the thick oxide at ff_hot, 5.127 V at ff_cold either way).

On the kept circuit the stress command reads, at 3.6 V:

=========================  =======  =======  =======  =======  =======  ======
Peak (V)                   tt       ss_cold  ss_hot   ff_hot   ff_cold  Limit
=========================  =======  =======  =======  =======  =======  ======
thin oxide, 50 ohm         1.742    1.614    1.730    1.842    1.718    1.95
thick oxide, 50 ohm        4.739    4.916    4.321    4.583    5.127    5.5
thin oxide, code 12        1.562    1.492    1.616    1.718    1.636    1.95
thick oxide, code 12       3.829    4.069    3.391    3.468    4.370    5.5
thin oxide, 3:1            1.843    1.730    1.886    1.938    1.780    1.95
thick oxide, 3:1           5.243    5.464    5.080    5.214    5.457    5.5
=========================  =======  =======  =======  =======  =======  ======

These are the stress commands of the clean-clone CI run of 194f675. At
ff_hot the worst thin device in 50 ohm is a cell's lower device
(xdut.xcore.x35, gate to drain), and at code 12 the driver's load
(xdut.xdrv.xml1, source to drain).

CI time with the ramp
---------------------

The clean-clone CI run of 194f675 took 3,102 s (51 min 42 s) and missed the 30-minute
budget. The core and crossings configurations ended within about 17 minutes,
the switch-polarity fault included, which now reruns the low bench at the
crossings' single corner. The tropa configuration ran eight benches at a
time in the order of its rows, and from its run folders (first and last
file of each run):

=========  =====  ==========  ==========  ================
Bench      Runs   First (s)   Last (s)    Longest run (s)
=========  =====  ==========  ==========  ================
pcomp      13     1           755         501
low        5      495         984         380
stress     5      740         2200        1364
sp         5      881         897         4
dc         5      898         3071        597
bias       5      982         1060        27
tx         5      1035        2787        1044
model      101    2085        2727        111
logic      1      2433        2433        0
flow       4      2434        2504        70
drv        5      2505        2512        1
hf         5      2720        2721        0
ovp        5      2721        3040        175
ovpq       5      2870        2880        2
ramp       5      2880        2975        53
=========  =====  ==========  ==========  ================

The same run missed ovp_loop_settle at ss_hot (208.2 ns against 200 ns,
198 ns before the ramp DAC). Its cause is not yet found, and the row is on
signoff/pending. Every other row was met and every planted fault caught.

Three things made the tropa configuration longer than before the ramp:

- Every transient of the whole amplifier through the control block (dc and
  tx) now carries 121 standard cells in transistors for the 1.9 us ramp up.
  dc at tt alone took 297 s with the machine otherwise idle, against 30 to
  45 s before the ramp, and its window for the low range has to wait for
  code 15. Neither a larger maximum step (5 ns took 369 s) nor reltol=1e-3
  (258 s) saved much. tx now ends after its return window, without the
  ramp down, at the default trtol (about 570 s at tt).
- The model bench runs the whole amplifier at nine codes and the halves at
  seven at every corner, about 5 to 6 minutes a corner more.
- The stress command runs code 12 besides code 15 at every corner.

The stress commands, with their three mismatch runs of 500 to 700 cycles a
corner, stay the longest runs, and the locked rows' order puts tx and the
model bench behind them. Starting the model bench and tx ahead of the
staircase runs would need another order of the locked rows, which only the
lock's owner can change. Within the project the remaining levers are the
control block's view in the analog transients and the length of the
mismatch runs.

The protection's settling, read against a value the run had not reached
-----------------------------------------------------------------------

The ovp bench ran 600 cycles (244.9 ns) and read the protection's final
current as the mean of its last 20 cycles, after checking that it moved by
2 % or less from the 20 cycles before. At ss_hot the current was still
rising: 16.25 uA at the end of the run, 15.8 uA 20 cycles earlier, with a
tail of about 80 ns. A run of the same deck to 500 ns (signoff sim at
ss_hot, ss_cold and ff_cold, build/dev of a copy of the tree, not kept)
settles at 17.83 uA, and against that value the current enters its 5 %
band at 285.3 ns, not 208.2 ns; ss_cold settles at 159.6 ns and ff_cold at
62.4 ns with 1.9 % overshoot. Both CI figures before this one (198 ns at
ss_hot in the run of 9289298, 208.2 ns in that of 194f675) were read the
same way, so the loop never met its 200 ns at ss_hot; the ramp DAC did not
slow it.

Fix of the bench: the ovp bench now runs 400 ns (980 cycles), and the
measurement refuses a run whose last two groups of 20 cycles differ by more
than 0.2 % of the final value (a first-order tail of 80 ns with 5 % left
moves by about 0.5 % a group). tests/test_ovp.py holds that case: an 80 ns
rise seen for 245 ns is refused.

Three ways to a faster loop were tried, each one signoff sim run of the ovp
bench (400 ns) at the corners named and of pcomp at ff_cold, on a copy of
the tree with tropa_ovp's schematic changed (build/dev of each copy, not
kept). The base is CI 17.75 by 17.75 um (about 0.68 pF), RZ 60 um (56
kohm), tails W = 8 um, RDG 24 um, droop device MD1 W = 2 um.

.. list-table::
   :header-rows: 1

   * - Variant
     - Settling at ss_hot
     - Overshoot at ff_cold
     - Staircase idle at ff_cold
   * - base
     - 285.3 ns
     - 1.9 %
     - 0.982 uA (CI run of 194f675)
   * - 1a: CI 16 um
     - 228.2 ns
     - 11.0 %
     - 1.098 uA
   * - 1b: CI 15 um
     - 200.0 ns
     - 16.7 %
     - 1.171 uA
   * - 1c: CI 12.5 um
     - 129.4 ns
     - 30.7 %
     -
   * - 1d: CI 10 um
     - 69.8 ns
     - 37.3 %
     -
   * - 2a: CI 15 um, RZ 45 um
     - 184.5 ns
     - 17.3 %
     - 1.164 uA
   * - 2b: CI 15 um, RZ 30 um
     - 166.1 ns
     - 21.2 %
     - 1.159 uA
   * - 2c: CI 15.5 um, RZ 40 um
     - 192.7 ns
     - 15.4 %
     - 1.126 uA
   * - 2d: CI 14.5 um, RZ 40 um
     - 164.1 ns
     - 21.2 %
     -
   * - 2e: CI 14 um, RZ 80 um
     - 189.0 ns
     - 26.5 %
     -
   * - 2f: CI 12.5 um, RZ 90 um
     - 153.9 ns
     - 32.8 %, still ringing at 400 ns
     -
   * - 3a: CI 15 um, RZ 45 um, tails W = 10 um
     - 173.1 ns
     - 18.5 %
     -
   * - 3b: tails W = 16 um, RDG 48 um
     - 321 ns, not settled at 400 ns
     - 0.0 %
     - 1.168 uA
   * - 3c: tails W = 12 um, RDG 36 um
     - 298 ns, not settled at 400 ns
     - 0.0 %
     - 1.070 uA
   * - 3d: CI 15 um, MD1 W = 4 um (twice the droop)
     - 338 ns, not settled at 400 ns; the loop holds only 8.3 uA
     - 1.5 %
     -

Variant 2a met both loop rows at the five corners (ss_cold 95.9 ns, tt
72.2 ns, ff_hot 56.3 ns with 1.6 %), but every variant that settles within
200 ns at ss_hot lifts the protection's current at the top step of the
ff_cold staircase past its 1.0 uA row (ovp_idle_staircase), and 1b to 2f
also brought ff_cold's overshoot within 5 points of its 20 % row or past
it. The cause is one integrator serving three corners: the plant's gain at
ss_hot is about a seventh of ff_cold's, so the integrator that settles
ss_hot in 200 ns rings at ff_cold; and at the -5 dBm step of the ff_cold
staircase the held peak already sits at the threshold, so whatever makes
the integrator faster also moves it further within that step's 24 ns.
Larger tails with more degeneration (3b, 3c) slowed ss_hot, since the
degeneration cost more transconductance than the tails gave, and a faster
droop (3d) lowered the held peak and the loop's pull. The base stays built,
and ovp_loop_settle stays on signoff/pending with its figure, unmet: a
loop that meets it needs a gain that tracks the plant (a threshold
margin at ff_cold or a second, proportional path for large errors), which
is a redesign of tropa_ovp, not a sizing.

With variant 2a the high range's mismatch runs of the stress command held
every node within 0.8 mV at 450 cycles at ss_cold, but the low range's
idle cells' mid nodes still moved by 2.95 mV (limit 2 mV), so the low
range needs its 700 cycles whatever the loop; with the base loop the high
range keeps 700 too.

The control block as XSPICE logic in dc and tx
----------------------------------------------

dc and tx run the whole amplifier through the control block for the 1.9 us
ramp before their windows. With the 121 cells of Yosys's netlist in
transistors, dc took 305 s at tt (signoff sim alone, build/dev, not kept)
and tx about 570 s. rtl/evt_view.py now writes the same netlist, cell for
cell and net for net, as XSPICE logic (build/rtl/tropa_ctrl_evt.spice):
each cell's function and each flop's clock, data and clear come from the
kit's Liberty, the pins enter through adc_bridge at 0.9 V, and each output
leaves through two switches of 1 kohm, from vdd and to vss, so that its
current comes from the block's own supply. dc and tx include that view.

With it dc took 54 s at tt and read the same figures but for the control
block's own clock power: pdc_mw 30.616 mW against 30.626 mW, pdd_mw 8.808
against 8.818 mW, range_ratio 1.8867 in both. tx took 210 s at tt with
three other runs on the machine, high_gain_db 22.996 dB. The 0.01 mW is
what the cells draw at 32 MHz, which the view leaves out; the quiescent
power row has 39 mW of margin.

The ctrl bench's sequence (reset, ramp up and down in both ranges, a
ceiling change, an asynchronous reset) now runs in CI on both views at tt:
ctrl_sequence on the cells in transistors (about 110 s) and
ctrl_sequence_evt on the XSPICE view, each counting the outputs off their
expected level at 71 checks over 13 checkpoints. Both read 0. The control block's timing
stays the flow's (logic_setup_slack, logic_hold_slack), and its function
against the RTL the logic bench's.

Other ways to a shorter CI that were tried and not kept
-------------------------------------------------------

Each is one signoff sim run of pcomp at tt, no mismatch samples, on a copy
of the tree (build/dev, not kept), against the run of the tree itself
(p1db 13.407 dBm, PAE 31.09 %, h2 -43.94 dBc, h3 -33.88 dBc, ovp_step7
0.216 uA):

- A maximum step of 12.8 ps instead of 6.4 ps: 79 s, but h2 read -44.91
  dBc (1 dB off) and the small-signal gain 0.07 dB lower.
- Steps of 45 cycles instead of 60 (15 settling, 15 checked, 15 measured):
  89 s, every RF figure within 0.01 dB, but the protection's current at the
  top step read 0.192 uA against 0.216 uA, because it still creeps within a
  step, so shorter steps would understate ovp_idle_staircase.
- bypass=1 in the simulator's options: 97 s, P1dB 0.024 dB lower.

CI time with the XSPICE view
----------------------------

The clean-clone CI run of 4f90bd8 (``.ci/run`` with an empty HOME, 8 cores,
the machine otherwise idle) took 1,648 s (27 min 28 s). The core
configuration ended within a minute and the crossings configuration at
about 560 s, its fault included. The tropa configuration's run folders give
(seconds from its start, first and last file of each bench's runs; the
model bench counts each of its ngspice runs' folders):

=========  =====  ==========  ==========
Bench      Runs   First (s)   Last (s)
=========  =====  ==========  ==========
pcomp      13     0           354
low        5      231         575
stress     5      353         1269
sp         5      465         481
dc         5      481         1284
bias       5      526         606
tx         5      600         822
model      106    713         1602
flow       6      1153        1228
ctrl       1      1243        1361
ovp        5      1267        1518
ramp       5      1372        1521
faults     20     1603        1613
=========  =====  ==========  ==========

The longest single runs were a stress command (812 s) and a model bench
(465 s). That run ended SIGNOFF FAIL on the tropa configuration for two
reasons, both mended before the next: the pending list's row lacked the
configuration's name (tropa:spec:ovp_loop_settle), so signoff did not
count it, and the planted fault ctrl_reset_copy, whose netlist maps an
unreset flop to an enable flop (sky130_fd_sc_hd__edfxtp_1), stopped the
XSPICE view's generator, which took only a single-pin next state. The
generator now puts any next state as a lookup table of its pins and the
flop's own state ahead of D (tests/test_evt_view.py).

The clean-clone CI run of 6b13eeb, with both mended, took 1,637 s (27 min
17 s) and exited 0: core and crossings SIGNOFF PASS, tropa SIGNOFF OPEN with
ovp_loop_settle alone open (271.8 ns at ss_hot), every other row met with
the same figures as the run of 4f90bd8, and all four of the tropa
configuration's planted faults and the crossings' one caught. No log of it
holds "Transient op", "stepping failed" or "singular matrix".

The clean-clone CI run of df798ad, which adds the ctrl bench's two power
figures (ctrl_idle_uw 9.8 uW, ctrl_ramp_uw 16.3 uW at tt), took 1,744 s
(29 min 4 s) and exited 0, with the same verdicts and every row's figure
the same as the run of 6b13eeb. Every stage ran about 5 % longer: the
model bench's last run ended at 1,692 s of the tropa configuration against
1,592 s, and the ctrl bench took 117 s in both. So the budget holds by one
to three minutes on this machine. The longest chains are still the stress
command (up to 873 s a corner) and the model bench (up to 516 s).

The clean-clone CI run of 01d2586, whose generated XSPICE view is the same
as before but for its first comment line, took 1,794 s (29 min 54 s) and
exited 0, with the same verdicts and figures. Three runs of the same work
took 1,637 s, 1,744 s and 1,794 s, so the budget holds by seconds to
minutes. The tropa configuration ends on the model bench, whose last runs
start behind the stress commands (up to 920 s a corner in that run). The
next bench added has to come with a cut of at least its own length.

Input match at the lower pwr ceilings
-------------------------------------

The pwr pins hold the amplifier at code 11, 8 or 5 as static states, but
the sp bench ran at code 15 alone, so no run read the match there. Run at
the four ceilings in both ranges (sp bench, signoff sim at the five corners
on 759c240, build/dev/sp_before, not kept), the worst S11 in band was:

=========  ==========  =======  =======  =======  =======  =======
Range      Code        tt       ss_hot   ss_cold  ff_hot   ff_cold
=========  ==========  =======  =======  =======  =======  =======
high       15          -16.76   -15.97   -17.75   -15.62   -13.51
high       11          -9.90    -8.64    -10.60   -9.43    -13.63
high       8           -8.30    -7.27    -8.86    -7.79    -11.51
high       5           -7.21    -6.33    -7.64    -6.69    -9.84
low        5           -8.66    -7.05    -8.65    -7.83    -12.65
=========  ==========  =======  =======  =======  =======  =======

Cause: the ramp set the output by switching segments of the driver's pfet
load, so the driver's current and its gm fell with the code (1.2 mA at code
5 against 4.5 mA at code 15), and the input resistance of the
resistive-feedback stage, about (Rf + RL) / (1 + gm RL), rose with it: 57 -
j13 ohm at code 15 and 99 - j55 ohm at code 5 at ss_hot, 2.44 GHz. Its
susceptance rose too, because at code 15 the load's phase in the loop gain
cancels most of the gate's capacitance, and less of it at a lower gm.

Fix: Rf falls with gm. Feedback legs, each a res_high_po in series with an
nfet switch on the gate side, join Rf below the codes at which they are
taken out, driven by the level lines' complements (step12_n, step10_n,
step9_n and step6_n). At those codes the step comes from the leg alone and
the load has no segment, so the ramp DAC lost four of its selectors. The
constant-match trade holds the output of a code with more current and less
feedback, so the load's widths at the ceilings rose: 176 um at code 5
against 114 um before, 217 um at code 8 against 150 um. The runs that chose
the sizes are decks in build/dev/explore (not kept): an ideal resistor
across Rf swept with the code in small signal and at each corner's P1dB
drive, then the whole amplifier with kit devices at all sixteen codes and
the four ceilings at the five corners.

Faults met on the way, each with its cause and fix:

- An nfet_01v8 switch left the legs nearly open at ss_cold, where a code
  step through a leg moved the output 0.8 dB against 1.9 dB at tt. The
  switch's source sits at the gate's DC level, 0.66 V (ff_hot) to 0.80 V
  (ss_cold), so vdd leaves it 0.82 V of drive at ss_cold, where 20 um of
  nfet_01v8 measures 4.3 kohm. The switches are nfet_01v8_lvt, 20 um:
  40 ohm (ff) to 550 ohm (ss_cold).
- With 40 um switches the legs cost code 15 0.35 dB of output at the P1dB
  drive at ss_hot (11.67 against 12.01 dBm) and 1.3 dB of S11. Neither the
  resistors alone nor the switches alone cost anything: the loss is the
  switch's capacitance behind the leg's resistance, so it scales with the
  switch's width. At 20 um a switch costs about 0.04 dB; narrower resistors
  (2.85 um, then 1.41 um) did not change it.
- With the legs in at code 0 the feedback is 142 ohm, and the floor segment
  of 26.4 um no longer cancelled the drive that reaches drv_out through it.
  A sweep of the floor from 26 to 120 um with 140 ohm of feedback put the
  null between 72 and 96 um at tt, ss and ff_cold and near 110 um at
  ff_hot, so the floor is 84 um, and the ramp sweep below reads code 0 at
  40.8 dB (ss_cold) to 47.9 dB (tt) below code 15. As a separate segment held off
  at code 15 it added its drain to drv_out, so it is now part of the load,
  always on with its gate on idrv, and the segments above it shrank by as
  much.
- Three equal legs of 1.0 kohm at codes 12, 10 and 8 met the match (-10.41
  dB at ss_hot, code 11) but stepped the output by 2.76 dB at ff_hot
  between codes 7 and 8, and, since a leg's step was twice a segment's,
  the model, linear in the code between its fitted codes, missed code 7 by
  0.36 to 0.42 dB (tt, ff_cold). Weaker legs with segments rebalanced for
  equal steps fix both, at some cost in match.

Candidates, each a run of the whole amplifier at the sixteen codes at each
corner's P1dB drive and of the sp bench's four ceilings (build/dev/explore,
not kept); the output at code 15 is at ss_hot at a fixed drive of -8.61 dBm,
12.01 dBm without legs:

.. list-table::
   :header-rows: 1

   * - Legs (codes, kohm)
     - Worst S11 at a ceiling
     - Largest step
     - Code 15 at ss_hot
   * - 12, 10, 8: 1.0 each, 40 um switches
     - -10.29 dB (ss_hot, 11)
     - 2.74 dB (ff_hot)
     - 11.67 dBm
   * - 12, 10, 8: 1.2 each
     - -10.24 dB (ss_hot, 11)
     - 2.44 dB (ff_hot)
     - 11.89 dBm
   * - 12, 10, 8: 1.5 each, equal steps
     - -9.49 dB (ss_hot, 5)
     - 2.24 dB (ff_hot)
     - 11.88 dBm
   * - 12, 10, 8, 6: 1.5 each, equal steps
     - -9.58 dB (ss_hot, 8)
     - 2.15 dB (ff_hot)
     - 11.83 dBm
   * - 12, 10, 9, 6: 1.5 each, equal steps
     - -9.88 dB (ss_hot, 11)
     - 2.37 dB (ff_hot)
     - 11.82 dBm
   * - 12 at 1.2, 10, 9, 6 at 1.5, equal steps (kept)
     - -10.12 dB (ss_hot, 11)
     - 2.30 dB (ff_hot)
     - 11.83 dBm

The leg at code 12 alone sets the match at code 11, since the load is at
its full width below code 13 there, so it is the strongest. The legs of this
release are RL12 1.08 kohm and RL10, RL9 and RL6 1.40 kohm, each with a 20
um switch. The load's cumulative widths are 70 fingers at code 0 and 107,
115, 124, 135, 147, 147, 162, 181, 181, 181, 208, 208, 212, 245 and 360 at
codes 1 to 15. In the sp bench at the five corners on c280dbd (signoff sim,
build/dev/sp_h4, not kept) the worst S11 over the ceilings is -10.13 dB in
the high range and -12.60 dB in the low range (ss_hot, code 11); code 15
keeps -13.76 dB (ff_cold). The cost at code 15 is 0.04 to 0.12 dB of
P1dB (signoff sim of pcomp at the five corners, build/dev/quick2, not kept:
11.88 dBm at ss_hot against 12.00 dBm) and 0.2 to 0.5 points of PAE
(30.8 % at tt against 31.1 %).

The feedback legs carry the RF between drv_out and the gate, and their
switches are thin devices that the stress figures read. ``make
stress-codes STRESS_JOBS=3`` on the circuits of c280dbd (build/stress-codes,
3.6 V, 3 dB beyond each corner's high-range P1dB drive, into 50 ohm) gives
the peaks of every code; lv and hv are the thin- and thick-oxide peaks in V:

======  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Code    tt lv       tt hv       ss_cold lv  ss_cold hv  ss_hot lv   ss_hot hv   ff_hot lv   ff_hot hv   ff_cold lv  ff_cold hv
======  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========
0       1.469       3.031       1.328       3.143       1.490       3.020       1.770       2.927       1.559       3.053
1       1.411       3.029       1.347       3.133       1.487       3.018       1.717       2.927       1.507       3.041
2       1.409       3.026       1.355       3.127       1.497       3.017       1.703       2.927       1.497       3.034
3       1.420       3.023       1.362       3.118       1.507       3.014       1.688       2.926       1.486       3.024
4       1.431       3.016       1.370       3.105       1.518       3.010       1.671       2.925       1.478       3.010
5       1.442       3.007       1.378       3.087       1.529       3.004       1.653       2.922       1.483       2.992
6       1.451       2.996       1.385       3.073       1.537       2.998       1.662       2.919       1.503       3.001
7       1.463       2.978       1.394       3.046       1.548       2.985       1.641       2.910       1.509       3.154
8       1.476       2.951       1.405       3.229       1.561       2.966       1.615       2.893       1.516       3.342
9       1.486       3.075       1.412       3.347       1.570       2.951       1.626       2.877       1.542       3.519
10      1.497       3.234       1.425       3.481       1.580       2.934       1.656       2.905       1.572       3.729
11      1.521       3.499       1.457       3.765       1.597       3.141       1.669       3.184       1.584       4.014
12      1.554       3.772       1.482       3.982       1.612       3.318       1.716       3.460       1.633       4.335
13      1.583       3.988       1.506       4.176       1.626       3.529       1.736       3.746       1.647       4.497
14      1.632       4.312       1.550       4.496       1.657       3.863       1.757       4.124       1.666       4.746
15      1.726       4.720       1.611       4.889       1.720       4.293       1.837       4.576       1.687       5.112
======  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========

Both peaks are highest at code 15 at every corner, so the rows' runs at
codes 15 and 12 hold the worst. At ff_hot the thin-oxide peak below code 9
is a leg's switch, gate to drain (XMS10 of tropa_drv, 1.770 V at code 0,
where its gate stands at vdd and its drain follows drv_out through the
leg), and it falls from code 0 to code 8 as the driver's current rises; from
code 9 up it is the load's ML1, and at code 15 a cell's lower device. At
tt and ff_cold the switch is the worst thin device at code 0 alone (1.469
and 1.559 V).

``make ramp-sweep RAMP_JOBS=5`` on the circuits of c280dbd (run
build/ramp-sweep, schematic blocks with the extracted core) gives the
output at each code at the corner's P1dB drive, dBm:

=========  =======  =======  =======  =======  =======
Code       tt       ss_cold  ss_hot   ff_hot   ff_cold
=========  =======  =======  =======  =======  =======
drive      -8.45    -9.70    -8.51    -6.80    -9.74
0          -34.53   -27.50   -34.25   -33.13   -28.53
1          -8.08    -4.96    -9.29    -16.40   -4.56
2          -6.57    -3.59    -7.86    -13.42   -3.17
3          -5.09    -2.23    -6.43    -10.84   -1.82
4          -3.53    -0.79    -4.91    -8.36    -0.40
5          -2.07    0.54     -3.48    -6.14    0.90
6          -0.62    1.62     -2.23    -4.39    2.30
7          0.86     2.97     -0.76    -2.25    3.59
8          2.38     4.36     0.79     -0.07    4.90
9          3.75     5.37     1.97     1.54     6.23
10         5.16     6.39     3.16     3.18     7.59
11         6.69     7.79     4.75     5.29     8.88
12         8.43     9.03     6.22     7.27     10.59
13         9.95     10.32    8.03     9.32     11.69
14         11.60    11.74    9.89     11.35    12.96
15         13.35    13.29    11.89    13.36    14.32
=========  =======  =======  =======  =======  =======

The output rises with every code at every corner. It spans 40.8 dB
(ss_cold) to 47.9 dB (tt) from code 0 to code 15, and the largest step
within 20 dB of full output is 2.18 dB (codes 7 and 8, ff_hot). The
limiting pairs that CI adds to the model bench's codes are now 14 and 15 at
tt, ss_cold and ss_hot, 7 and 8 at ff_hot and 11 and 12 at ff_cold. Fitted
at CI's codes alone, the model lies within 0.37 dB of the transistors at
every code and corner (code 12 at ff_cold, build/ramp-sweep/ramp_model.csv).
The model bench at the five corners with those pairs (signoff sim,
build/dev/model5, not kept) met every model and ramp row, model_ramp at
0.369 dB (ff_cold, code 12).
