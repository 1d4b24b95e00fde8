TROPA datasheet
===============

TROPA is a two-range power amplifier for the 2.40 to 2.48 GHz radio of a
wireless microcontroller, on SKY130. In the high range all sixteen
capacitively coupled cascode cells conduct and it delivers at least 9 dBm at
1 dB compression into 50 ohm. In the low range cells 8 to 15 are held off and
the output at the same drive falls by 4 to 8 dB, for short links at lower
power. A resistive-feedback driver on the 1.8 V rail, loaded by its own
current source, feeds the cells on the 3.3 V rail through a series-C,
shunt-L interstage, and a series-C, shunt-L output match presents the cells'
optimum load to an elliptic low-pass section that takes the second and third
harmonics below -30 dBc in the high range at its P1dB drive, ahead of the 50
ohm antenna port. A replica-mirror
bias sets every current from a 50 uA reference. A burst rises and falls over
sixteen ramp codes, about 1.5 dB apart, that a current DAC (tropa_ramp)
applies to the driver's load and to the replica's current, and four feedback
legs in the driver lower its feedback resistance as its current falls, so
that the input match holds at every power step. A registered control block
counts the code and turns the enable and range pins into bias enables.

.. image:: tropa_core.png
   :width: 60 %

The output cell array, tropa_core, is the drawn part of the IP (above, made
by ``make picture`` from the GDS that ``make layout`` writes). Its sixteen
cells stand in two rows of eight, groups A and B interleaved, with the gate
manifolds entering from the left and the drain manifold leaving on the right.
The inductors (Li of the interstage, Lo of the output match and Lt of the
harmonic filter) are lumped models with a Q of 10 at 2.45 GHz and are placed
outside the drawn core.

Pins
----

=========  =========  ==========  ==================  ==============================================
Pin        Type       Direction   Voltage range       Function
=========  =========  ==========  ==================  ==============================================
rf_in      RF         input       DC-blocked          50 ohm input
rf_out     RF         output      DC-blocked          output into 50 ohm
vdd_pa     supply     input       3.0 to 3.6 V        output cells through Lo, cascode-gate reference
vdd        supply     input       1.62 to 1.98 V      driver, bias and control block
vss        ground                 0 V                 common ground and substrate
iref       analog     input       nfet diode's Vgs    reference current, 50 uA into the pin, which is the gate and drain of an nfet diode to vss (XM1 of tropa_bias), so it sits at that diode's gate voltage above vss, well below vdd
clk        digital    input       0 to vdd            control clock, 32 MHz
rst_n      digital    input       0 to vdd            asynchronous reset, active low
en         digital    input       0 to vdd            amplifier on when high, sampled on clk
range_lo   digital    input       0 to vdd            low range when high, sampled on clk
pwr1       digital    input       0 to vdd            ramp ceiling, high bit, sampled on clk
pwr0       digital    input       0 to vdd            ramp ceiling, low bit, sampled on clk
=========  =========  ==========  ==================  ==============================================

Default conditions
------------------

Unless a table says otherwise, figures hold at 2.45 GHz with a 50 ohm source
and a 50 ohm load, iref of 50 uA, and clk at 32 MHz. Drive is the available
power of the 50 ohm source. Gain is output power over drive. PAE is output
power less the power taken into rf_in, over the DC power from vdd and vdd_pa.
P1dB is the output power at 1 dB of compression from the small-signal step.
The five corners are:

=========  =======  =======  ========  ===========
Corner     Process  vdd      vdd_pa    Temperature
=========  =======  =======  ========  ===========
tt         tt       1.80 V   3.30 V    27 C
ss_hot     ss       1.62 V   3.00 V    85 C
ss_cold    ss       1.62 V   3.00 V    -40 C
ff_hot     ff       1.98 V   3.60 V    85 C
ff_cold    ff       1.98 V   3.60 V    -40 C
=========  =======  =======  ========  ===========

Operation
---------

The control block registers en and range_lo on the rising edge of clk, so
both cell groups change range on the same edge. bias_en turns on the driver,
the bias and cells 0 to 7, and high_en turns on cells 8 to 15. The table
gives the settled states.

=====  ====  ========  =======  =======  ==========
rst_n  en    range_lo  bias_en  high_en  State
=====  ====  ========  =======  =======  ==========
0      x     x         0        0        off
1      0     x         0        0        off
1      1     0         1        1        high range
1      1     1         1        0        low range
=====  ====  ========  =======  =======  ==========

When en is sampled high, bias_en and high_en rise together with the ramp
at code 0, and the code then steps up by one every 4 clk cycles (125 ns) to
the ceiling that pwr selects. When en is sampled low, the code steps down by
one every 4 clk cycles, and bias_en and high_en fall together one step after
code 0, so a burst at code 15 takes 1.875 us to rise and as long to end,
from the edge that samples en. en
raised again during the ramp-down turns the ramp around from the code it has
reached, and a range change takes effect on the next edge without
restarting the ramp. rst_n clears the code, bias_en and high_en at once.

====  ==================  =====================================
pwr   Ceiling code        Output at the P1dB drive, tt
====  ==================  =====================================
3     15                  full output
2     11                  6.7 dB below code 15
1     8                   11.0 dB below code 15
0     5                   15.4 dB below code 15
====  ==================  =====================================

The code is the number of the level lines step1 to step15 that are high.
The driver's pfet load has an 84 um segment that is always on and eleven
segments that tropa_ramp switches onto the load's bias at codes 1 to 5, 7,
8, 11 and 13 to 15. At codes 6, 9, 10 and 12 the step instead takes a
feedback leg out of the driver: below those codes a res_high_po and a
low-threshold switch join the 240 ohm feedback resistor, driven by the
level lines' complements, so the feedback falls to about 199, 157 and
142 ohm at codes 11, 8 and 5 (tt) as the driver's current and its
transconductance fall. The input resistance of the resistive-feedback
stage, about (Rf + RL) / (1 + gm RL), then holds near 50 ohm at every
ceiling. tropa_ramp also adds the replica's current units at codes 13 to
15 above a 2.5 uA floor, so the output's steps are spaced in dB rather than
in current. The idrv reference keeps its full current at every code, so the
over-voltage protection acts on the same reference whatever the code.

After bias_en rises, the bias settles within 106 ns at every corner (the
bias bench's bias_startup, 70 to 106 ns; the specification allows 1 us), and
a range change settles within 50 ns (the bias bench's range_settle_ns, 28 to
49 ns). Both come from the schematic of tropa_bias in the CI runs named
below. In the low range the interstage's shunt switch holds gate_b at vss
for RF and DC, and cells 8 to 15 keep their cascode gates biased.

Figures and their sources
-------------------------

Every figure below names its source. "Extracted core" means that tropa_core
is simulated from its capacitance-only Magic extraction, with the driver,
interstage, output match, harmonic filter, bias and control block from their
schematics (kit transistors, res_high_po and cap_mim_m3_1, lumped inductors
with a Q of 10) and the estimated wire loads between them. In the dc and tx
benches the control block is its mapped netlist as XSPICE logic, cell for
cell, with each output switched between vdd and vss through 1 kohm; the
ctrl bench runs the same sequence on its cells in transistors, and both
views give the expected level at each of its checkpoints. "Model" means the
real-number model below. Unless a table says otherwise, the figures come
from the clean-clone CI run of commit 4f90bd8 (``.ci/run``, which runs
``signoff run`` on each configuration), whose circuits are those of this
release. Tables that name an earlier run have not been redrawn since it.

High range
----------

Extracted core, benches pcomp (compression staircase), sp (S-parameters) and
tx (the whole IP with its control block, at -15 dBm of drive).

================================  =======  =======  =======  =======  =======  ===============
Figure                            tt       ss_hot   ss_cold  ff_hot   ff_cold  Limit
================================  =======  =======  =======  =======  =======  ===============
P1dB (dBm)                        13.41    12.00    13.37    13.39    14.36    9 or more
drive at P1dB (dBm)               -8.53    -8.61    -9.79    -6.84    -9.75
PAE at P1dB (%)                   31.1     27.3     33.9     28.3     33.5     20 or more
DC power at P1dB (mW)             70.1     57.6     63.7     76.5     81.2
gain, least in band (dB)          22.65    21.33    23.85    20.90    24.82    14 or more
S11, worst in band (dB)           -16.8    -16.0    -17.8    -15.6    -13.5    -8 or less
Rollett K, least 0.1-10 GHz       4.70     5.66     4.35     5.43     3.54     above 1
abs(delta), most 0.1-10 GHz       0.858    0.818    0.837    0.874    0.906    below 1
gain in tx at -15 dBm (dB)        23.00    21.68    24.42    21.30    25.11    14 or more
================================  =======  =======  =======  =======  =======  ===============

At tt the PAE at P1dB is 31.1 %, above the specification's stretch goal of
30 %. Gain and input match are read from a linear sweep of 2.40 to 2.48 GHz
in 5 MHz steps with both edges, and stability from 0.1 to 10 GHz at 100
points a decade.

Low range
---------

Extracted core, benches low (the high-range staircase, then the low range at
the same steps), sp and tx. The drop is the low range's output below the high
range's at the high range's P1dB drive.

================================  =======  =======  =======  =======  =======  ===============
Figure                            tt       ss_hot   ss_cold  ff_hot   ff_cold  Limit
================================  =======  =======  =======  =======  =======  ===============
drop at high-range P1dB (dB)      5.90     6.63     5.61     6.15     4.99     4 to 8
S11, worst in band (dB)           -24.2    -18.2    -32.6    -19.1    -14.2    -8 or less
gain in tx at -15 dBm (dB)        17.32    15.33    18.12    16.37    20.13
P1dB (dBm)                        6.9      4.4
================================  =======  =======  =======  =======  =======  ===============

The low range's own P1dB is read from the same benches at tt and ss_hot
(``make plots``, run build/plots/drive on the circuits of c280dbd) and is not a row of
the specification.

Harmonics
---------

The second and third harmonics at rf_out are read against the carrier from
the same last 20 cycles of each compression step, at the high-range P1dB
drive, in the high range by the pcomp bench and in the low range by the low
bench (extracted core, 50 ohm load). The harmonic filter alone (hf bench,
between 50 ohm ports) loses 0.31 to 0.40 dB at 2.45 GHz.

================================  =======  =======  =======  =======  =======  ===============
Figure                            tt       ss_hot   ss_cold  ff_hot   ff_cold  Limit
================================  =======  =======  =======  =======  =======  ===============
high range, 2nd (dBc)             -43.9    -37.8    -39.4    -32.5    -32.8    -30 or less
high range, 3rd (dBc)             -33.9    -34.5    -32.0    -35.2    -34.2    -30 or less
high range, 2nd (dBm)             -30.5    -25.9    -26.0    -19.1    -18.4
high range, 3rd (dBm)             -20.5    -22.5    -18.7    -21.8    -19.8
low range, 2nd (dBc)              -40.8    -34.9    -34.0    -31.2    -29.5
low range, 3rd (dBc)              -37.8    -39.2    -41.3    -35.3    -37.7
filter loss at 2.45 GHz (dB)      0.348    0.395    0.395    0.311    0.311    0.4 or less
================================  =======  =======  =======  =======  =======  ===============

The absolute levels are the high-range P1dB plus the level in dBc. Where a
radiated limit of about -41 dBm applies around 4.9 and 7.35 GHz, an off-chip
filter must still add the difference: at most 22.6 dB at the second harmonic
(ff_cold) and 22.3 dB at the third (ss_cold). The crossings of the
transistors with the MIM edges (signoff/crossings.toml) give at worst -32.7
dBc second (ss_hot, passives low) and -32.8 dBc third (ss_cold, passives
low). The low range's harmonics are printed by the low bench and are not
rows; its second harmonic reaches -29.5 dBc at ff_cold at the high range's
P1dB drive, which drives the low range beyond its own P1dB.

Power
-----

Quiescent power is read in the high range with no RF, after power-up, reset
and enable, once the ramp has reached code 15 (dc bench at the five corners,
extracted core). It includes the 50 uA reference, which the bench draws from
vdd (90 uW at 1.8 V). The dc bench runs the control block as XSPICE logic,
whose outputs draw from vdd only what their loads take; the cells' own
power, clock included, comes from the ctrl bench in transistors at tt
(figures ctrl_idle_uw with the clock running and en low, ctrl_ramp_uw while
the ramp steps): 9.8 uW idle and 16.3 uW while the ramp steps, at 32 MHz
(clean-clone CI run of df798ad, the kit's standard cells from their SPICE
netlists, not extracted). It accounts for the difference between the
transistor and XSPICE views of the dc bench at tt: 30.626 against 30.616 mW
enabled, 0.151 against 0.133 mW in reset (signoff sim of dc at tt with each
view, build/dev, not kept).

================================  =======  =======  =======  =======  =======  ===============
Figure                            tt       ss_hot   ss_cold  ff_hot   ff_cold  Limit
================================  =======  =======  =======  =======  =======  ===============
from vdd (mW)                     8.81     7.59     7.29     10.22    10.09
from vdd_pa (mW)                  21.81    18.11    17.14    26.71    26.26
quiescent power (mW)              30.62    25.71    24.43    36.94    36.35    70 or less at tt
off, in reset (mW)                0.133    0.115    0.115    0.171    0.153
================================  =======  =======  =======  =======  =======  ===============

Power steps
-----------

The pwr pins set the code at which the ramp stops, and so give four output
powers at a given drive. The table gives the output at each ceiling at the
corner's high-range P1dB drive, into 50 ohm, from ``make ramp-sweep`` (run
build/ramp-sweep on the circuits of c280dbd, schematic blocks with the
extracted core, 60 cycles a code with the last 20 measured, 120 at code 0).

========================  =======  =======  =======  =======  =======
Output (dBm)              tt       ss_hot   ss_cold  ff_hot   ff_cold
========================  =======  =======  =======  =======  =======
drive (dBm)               -8.48    -8.54    -9.74    -6.81    -9.74
pwr 3, code 15            13.35    11.89    13.29    13.36    14.32
pwr 2, code 11            6.69     4.75     7.79     5.29     8.88
pwr 1, code 8             2.38     0.79     4.36     -0.07    4.90
pwr 0, code 5             -2.07    -3.48    0.54     -6.14    0.90
code 0                    -34.53   -34.25   -27.50   -33.13   -28.53
========================  =======  =======  =======  =======  =======

Over all sixteen codes the output rises with every code at every corner,
spans 40.8 dB (ss_cold) to 47.9 dB (tt) from code 0 to code 15, and no two
neighbouring codes within 20 dB of full output differ by more than 2.18 dB
(codes 7 and 8, ff_hot). CI runs the ramp rows on codes 0, 1, 2, 5, 8, 11
and 15 and each corner's largest neighbouring step from that sweep.

The input match holds at every ceiling in both ranges. Worst S11 over 2.40
to 2.48 GHz from the sp bench (extracted core, signoff sim at the five
corners on c280dbd, build/dev/sp_h4):

========================  =======  =======  =======  =======  =======  ===============
S11, worst in band (dB)   tt       ss_hot   ss_cold  ff_hot   ff_cold  Limit
========================  =======  =======  =======  =======  =======  ===============
high range, code 15       -16.4    -15.1    -17.6    -15.2    -13.8    -8 or less
high range, code 11       -11.7    -10.1    -12.0    -11.4    -14.7    -8 or less
high range, code 8        -12.5    -11.0    -12.6    -12.3    -14.0    -8 or less
high range, code 5        -11.9    -10.6    -12.1    -11.6    -13.9    -8 or less
low range, code 15        -22.5    -16.2    -25.7    -18.4    -14.7    -8 or less
low range, code 11        -16.2    -12.6    -16.5    -14.4    -16.9    -8 or less
low range, code 8         -16.7    -14.0    -17.9    -14.7    -15.0    -8 or less
low range, code 5         -15.1    -12.9    -16.3    -13.5    -15.2    -8 or less
gain, high, code 11 (dB)  10.77    8.52     12.38    8.89     14.87
gain, high, code 8 (dB)   8.32     6.33     10.46    6.16     12.40
gain, high, code 5 (dB)   6.26     4.39     8.63     3.65     10.46
========================  =======  =======  =======  =======  =======  ===============

The small-signal gain at a ceiling is lower than the step between the
ceilings' outputs at the P1dB drive suggests, because below code 13 the
cells' bias stands at its floor, where they gain more at the P1dB drive than
in small signal. Rollett
K and abs(delta) are read over all four ceilings in both ranges; the least
K and the largest abs(delta) are those of code 15.

Stress margins
--------------

The stress bench finds the high-range P1dB drive at vdd_pa of 3.6 V, then
drives 3 dB above it in each range into 50 ohm and reads the peak
drain-source and gate-drain voltage of every MOS of tropa_rf (extracted
core), the driver's and the protection's thin pfets included, each against
its own oxide's limit. Figures from the clean-clone CI run of 9289298.

================================  =======  =======  =======  =======  =======  ===============
Figure, vdd_pa = 3.6 V            tt       ss_hot   ss_cold  ff_hot   ff_cold  Limit
================================  =======  =======  =======  =======  =======  ===============
thin-oxide peak (V)               1.735    1.722    1.614    1.830    1.730    1.95
thick-oxide peak (V)              4.708    4.319    4.926    4.510    5.066    5.5
================================  =======  =======  =======  =======  =======  ===============

The least margins are 6.2 % on the thin oxide (ff_hot, a cell's lower
device) and 7.9 % on the thick oxide (ff_cold). Each run lasts 200 cycles,
and the level of every node read moves by at most 1.39 mV over its last 10
cycles. The same command then runs the 3:1 load of the next section.

These are steady-state figures on tropa_rf, and the thin-oxide row is
missed in two cases that they do not read. The control block's standard
cells hold the whole vdd across their off nfet_01v8 devices at rest, 1.98 V
at ff_hot and ff_cold. A change from the low to the high range into 50 ohm,
at 3.6 V and 3 dB beyond the P1dB drive, lifts group B's lower devices past
1.95 V gate to drain for a fraction of a cycle, because gate_b takes its RF
swing through Cb before vbias_b has risen (the mechanism that Ruggedness
describes for the 3:1 load). Both cases stand on the pending list as unmet.

Ruggedness
----------

tropa_ovp watches the drain through a 1:4 MIM divider, holds the peak on a
thick-oxide follower and compares it with a threshold from a resistor
ladder on vdd_pa, about 7.0 V of drain peak at 3.6 V. Above the threshold
an integrator opens a valve that injects current into idrv, so the driver's
current falls until the held peak sits at the threshold. The valve is
limited near 40 uA of the driver's 50 uA reference, so the driver keeps at
least 0.9 mA. Into 50 ohm the integrator rests against a clamp, and the
valve passes about 0.02 uA. The threshold scales with vdd_pa, so at lower
supplies the protection acts at the same fraction of the drain's swing.

The mismatch runs load rf_out with a lossless 50 ohm line ahead of 150 ohm
(3:1 at every harmonic), drive 3 dB beyond the P1dB drive found into 50 ohm
at 3.6 V, run 700 cycles and read every MOS of tropa_rf over the last 20.
The eight-phase sweep (doc/notes.rst) found the worst phases: 45 degrees for
the thick oxide in the high range at every corner, 270 degrees (315 at
ss_hot) for the thin oxide in the high range, and 0 degrees in the low
range. CI runs those phases at every corner, inside the stress command
after its 50 ohm runs. The figures below are from the clean-clone CI run of
9289298 (extracted core, schematic blocks).

=================================  =======  =======  =======  =======  =======  ===============
Figure, vdd_pa = 3.6 V, 3:1        tt       ss_hot   ss_cold  ff_hot   ff_cold  Limit
=================================  =======  =======  =======  =======  =======  ===============
thick-oxide peak, high, 45 deg     5.23     5.05     5.36     5.19     5.42     5.5
thick-oxide peak, high, thin ph.   4.72     4.79     4.80     4.71     5.15     5.5
thick-oxide peak, low, 0 deg       4.96     4.53     5.18     4.72     5.40     5.5
thin-oxide peak, high, 45 deg      1.694    1.744    1.605    1.798    1.665    1.95
thin-oxide peak, high, thin ph.    1.836    1.881    1.728    1.927    1.782    1.95
thin-oxide peak, low, 0 deg        1.769    1.801    1.524    1.810    1.737    1.95
power out, high, 45 deg (dBm)      12.5     12.3     12.7     12.5     12.7
power out, high, thin ph. (dBm)    12.5     12.0     13.2     11.8     12.6
power out, low, 0 deg (dBm)        9.3      8.1      10.5     8.0      10.4
protection current, 45 deg (uA)    22.9     19.0     24.4     17.1     26.6
quiescent current (uA)             47.6     38.9     33.3     49.4     54.6     100
current into idrv at rest (uA)     0.007    0.013    0.008    0.076    0.006    0.5
=================================  =======  =======  =======  =======  =======  ===============

"thin ph." is the high range's thin-oxide phase: 270 degrees, 315 at ss_hot.
The output power is that into the 150 ohm behind the line.

The loop's step response comes from the ovp bench: a burst of -3 dBm starts
into 150 ohm at 3.6 V with the bias already up, the protection's current is
read once a cycle for 400 ns, and the run is refused unless its last two
groups of 20 cycles agree within 0.2 %. Figures from the clean-clone CI run
of 4f90bd8:

=================================  =======  =======  =======  =======  =======  ===============
Loop step, vdd_pa = 3.6 V, 3:1     tt       ss_hot   ss_cold  ff_hot   ff_cold  Limit
=================================  =======  =======  =======  =======  =======  ===============
final current into idrv (uA)       23.2     17.7     22.2     21.7     27.4
settling to 5 % (ns)               140      272      159      115      62       200
overshoot (%)                      0.0      0.1      0.0      0.0      1.9      20
=================================  =======  =======  =======  =======  =======  ===============

The loop misses its 200 ns at ss_hot, where the plant's gain is about a
seventh of ff_cold's; ovp_loop_settle is on the pending list. At 500 ns the
ss_hot current settles 1 % higher and the settling reads 285 ns. Earlier
releases printed 198 to 208 ns there from a 245 ns run that ended before the
current had settled. Every faster integrator that was tried lifts ff_cold's
overshoot or the protection's current on the top step of the ff_cold
staircase past its row (doc/notes.rst). Without the
protection the same loads gave 6.03 V (tt) to 6.48 V (ff_cold) on the thick
oxide at 45 degrees, and 2.01 V on the thin oxide at ff_hot. The whole
sweep, all eight phases in both ranges at the five corners, is in
doc/notes.rst: every one of its 80 runs meets both limits.

A burst that starts into the mismatch is not limited from its first cycle.
The valve opens within about 10 ns, but the driver's current follows the
idrv node, whose 720 um pfet gate moves in 20 to 50 ns. From the same CI
runs, each of which starts the burst at its first cycle with the bias up (the thin-oxide excursion at ff_hot is the cells' lower devices, gate to drain):

=====================================  =======  =======  =======  =======  =======
First cycles of a burst into 3:1       tt       ss_hot   ss_cold  ff_hot   ff_cold
=====================================  =======  =======  =======  =======  =======
thick oxide above 5.5 V, 45 deg (ns)   82.0     48.6     126.5    60.0     85.3
highest thick-oxide peak, 45 deg (V)   5.99     5.58     6.31     5.69     6.41
thin oxide above 1.95 V, 45 deg (ns)   0        0        0        37.1     0
highest thin-oxide peak, 45 deg (V)    1.869    1.827    1.716    1.993    1.825
=====================================  =======  =======  =======  =======  =======

At the other phases that CI runs the first cycles stay within both limits,
but for 1.6 ns at ff_cold and 270 degrees (5.52 V). A range change from low
to high into the mismatch behaves like a burst start for the thick oxide,
since the protection rests in the low range, and it also lifts the thin
oxide of group B's lower devices past 1.95 V for up to 3 ns, whatever the
load. From ``make vswr-change`` on the circuits of 9289298 (the range moves
after 200 cycles at 0 and 45 degrees; doc/notes.rst has the table), the
thick oxide stays above 5.5 V for up to 130.6 ns after the change (ss_cold,
45 degrees) and reaches 6.35 V (ff_cold, 45 degrees), and the thin oxide
passes 1.95 V for up to 2.9 ns and reaches 2.043 V (tt, 0 degrees), on
group B's lower devices, gate to drain, while gate_b takes its RF swing
before its bias has risen.

A change from the low to the high range into 50 ohm, at 3.6 V and 3 dB
beyond the P1dB drive, also lifts group B's lower devices past 1.95 V gate
to drain for a fraction of a cycle, by the same mechanism, so the
thin-oxide row is missed there (see Stress margins).

Not checked: loads above 3:1, mismatch at vdd_pa below 3.6 V, and a burst
or range change at drives other than 3 dB beyond P1dB.

Area
----

tropa_core is 12,724 um2 (signoff's LVS figure tropa_core.area_um2). It is
the only drawn block. The driver, interstage, output match, bias and control
block are delivered as schematics and synthesisable logic, and their area is
not given here. The three inductors (Li 5.0 nH, Lo 3.93 nH and Lt 1.23 nH)
lie outside the core.

Curves
------

.. image:: plot_drive.png

Output power, gain and PAE against drive in both ranges at tt and ss_hot,
made by ``make plots`` (doc/plots/drive.py on run build/plots/drive, which
runs the pcomp and low benches on the extracted core, on the circuits of
c280dbd).

.. image:: plot_sparameters.png

S21, S11, Rollett K and abs(delta) from 0.1 to 10 GHz in both ranges at tt and
ff_cold, made by ``make plots`` (doc/plots/sparameters.py on run
build/plots/sparameters, the sp bench on the extracted core, on the
circuits of c280dbd), at code 15. The lower ceilings' match is in Power
steps.

.. image:: plot_cgsweep.png

The cascode-gate capacitor Cg against both stress peaks, P1dB and PAE, made
by doc/plots/cgsweep.py from the table that ``make cgsweep`` wrote on the
extracted core, on the circuits before the harmonic filter and the driver
change (not rerun since). At 0.42 pF and 1.2 pF the sweep's ff_cold points were refused
by the measurement, because the first drive step was already compressed, and
they are not drawn.

Model
-----

model/tropa_model.sv is a real-number SystemVerilog model with the pins of
TROPA. rf_in carries the available drive in dBm and rf_out the output power
in dBm, with rf_out_phase the AM-PM in degrees, and the rail currents come out
on i_vdd and i_vdd_pa. The control block inside the model is the RTL, so en,
range_lo and rst_n act through the same registers as in silicon. It is a
model of the amplifier into 50 ohm: the over-voltage protection, which acts
only into a mismatched load, is outside it (see Ruggedness). In each range
the output follows the Rapp law, with small-signal power gain G, saturated
power P_sat and smoothness s, and the rail currents grow from their
quiescent value with the output amplitude::

   p_out = p_lin / (1 + (p_lin / P_sat)^s)^(1/s),   p_lin = G p_in
   phase = PHI_sat u / (1 + u),                     u = p_lin / P_sat
   i     = I_q + K v_out^N,                         v_out = sqrt(2 (50 ohm) p_out)

Off, and for 1 us (the specification's settling bound) after bias_en rises,
the output is the drive times the isolation and the rails draw their off
currents. Its defaults are the model bench's fit at tt.

The model bench fits these parameters at each corner from block runs, never
from the whole amplifier. It splits tropa_rf at the driver's drain, measures
the driver's output impedance and the input impedance of the blocks behind
it (interstage, core, output match and harmonic filter, with their wire
loads) in each range, runs the driver with its bias through its own
staircase into that impedance, and runs the blocks behind it from a source
with the driver's output impedance at the open-circuit voltage that the
driver gave. The block steps lie half a dB off the reference's (-24.5, then
-10.5 to -5.5 in 1 dB steps, -3.5 and -1.5 dBm). The whole amplifier then
runs a reference staircase of the small-signal step and four whole-dBm
steps around the model's own P1dB drive, a single drive 3 dB beyond the
transistors' P1dB drive, and the low range at that drive, and the model runs
in Icarus at the same drives. The agreement is the larger of the errors at
the transistors' P1dB drive and at the model's own.

Fitted parameters and errors at each corner, from the model bench in the CI
run named above (extracted core for the transistor figures):

=====================================  =======  =======  =======  =======  =======  =======
Parameter or figure                    tt       ss_hot   ss_cold  ff_hot   ff_cold  Limit
=====================================  =======  =======  =======  =======  =======  =======
G, high range (dB)                     22.87    21.61    24.30    21.14    25.01
P_sat, high range (dBm)                14.71    13.38    14.75    14.43    15.95
s, high range                          2.75     2.58     2.53     3.06     2.49
PHI_sat, high range (deg)              7.6      7.5      2.9      10.6     7.3
G, low range (dB)                      17.12    15.28    18.01    16.02    19.99
P_sat, low range (dBm)                 8.50     6.57     9.32     7.67     10.63
I_q vdd, high range (mA)               4.79     4.70     4.56     5.01     4.91
I_q vdd_pa, high range (mA)            6.41     5.92     5.97     6.95     7.06
I_q vdd_pa, low range (mA)             3.20     2.99     2.73     3.59     3.49
isolation, off (dB)                    -42.2    -44.9    -44.7    -40.5    -39.8
P1dB drive of the model (dBm)          -8.35    -8.59    -9.95    -6.68    -9.50
P1dB drive of the transistors (dBm)    -8.19    -8.41    -9.72    -6.46    -9.40
model error at P1dB (dB)               0.014    0.023    0.087    0.063    0.010    0.5
model error 3 dB beyond (dB)           0.039    0.045    0.019    0.058    0.067    0.5
low-range error at P1dB (dB)           0.003    0.018    0.008    0.012    0.010    0.5
vdd current error, high (%)            0.07     0.05     0.00     0.06     0.07     5
vdd_pa current error, high (%)         1.03     1.67     2.56     0.31     1.17     5
vdd current error, low (%)             2.07     1.87     2.32     2.00     2.36     5
vdd_pa current error, low (%)          1.85     2.21     2.20     1.94     1.24     5
=====================================  =======  =======  =======  =======  =======  =======

.. image:: plot_model.png

The model's long record (output power, gain, AM-PM and vdd_pa current from
-30 to +5 dBm of drive in both ranges, at tt and ss_hot, with the parameters
that the model bench fitted there), made by ``make model-record`` (run
build/model/record) on c280dbd. These curves come from the model, not from
transistors, and above the fitted steps they extrapolate the law into
saturation.

The model takes the ramp code from its control block's level lines and adds
an offset in dB to the full code's law, fitted by the model bench at codes
0, 1, 2, 5, 8, 11 and 15 from the block runs at each corner and taken in a
straight line in dB between them. Against the whole amplifier at the codes
that CI runs it stays within 0.37 dB (model_ramp, ff_cold, code 12), and
within the same 0.37 dB at every code of the ramp sweep. Its largest errors
lie next to the codes whose step is a feedback leg's (12 at ff_cold, 10 at
ff_hot), where the ramp's steps are least even.

.. image:: plot_ramp.png

The ramp envelope above is the model's, not the transistors': a burst at
the tt P1dB drive, up from the edge that samples en and down after en
falls, made by ``make model-record`` on c280dbd. The model holds the output
at the isolation for its 1 us settling time after bias_en rises, so the
first eight codes of the ramp up do not show in it. The ramp down shows
every code, and the release one step after code 0.

Control block
-------------

The control block (nineteen dfrtp_1 registers with asynchronous reset: the
enables, the fifteen level lines of the ramp code as a thermometer and a
two-bit step timer, 106 cells and 1,052 um2 after synthesis) is taken
through the stock OpenROAD flow on sky130hd by ``make flow`` (flow/config.mk),
timed at the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty corners with
a 5 % derate on every delay, on a 90 um by 90 um die. The flow adds 14 hold
buffers at the pins. Every output is a register or its inverse, so no level
line glitches while the code steps.

=======================================  ================  ===============
Figure                                   Value             Limit
=======================================  ================  ===============
worst setup slack, 32 MHz (ns)           18.84 (slow)      0 or more
worst hold slack (ns)                    0.098 (fast)      0 or more
DRC, routing and antenna violations      0                 0
failed checks, control bench (RTL)       0 of 25,480       0
failed checks, routed netlist            0 of 25,480       0
unknown outputs after reset (RTL)        0 of 1,178        0
unknown outputs after reset, routed      0 of 1,178        0
=======================================  ================  ===============

The control bench runs the model with its control block in Icarus through
reset, enable in each range, ramps to each ceiling, pwr changed during and
after a ramp, en low for one to three cycles during a ramp, a range change
during the ramp, disable in each range, an enable right after a release and
a reset in the middle of a sequence. At every clock edge it checks
bias_en, high_en, the level lines and their complements against the code
that the sequence expects, that the code is a thermometer and changes at
most once in four cycles, and, once settled, the output power and the rail
currents. The same bench runs
again with the routed gate-level netlist and the kit's cell models in place
of the RTL, and so does the reset test. Both gate-level runs use the kit's
functional cell models with a unit delay on every cell and no back-annotated
timing, so they check the routed netlist's function, and the flow's slack
rows carry its timing. The kit has no Liberty at 1.62 V or 1.98 V, so the
flow's corners are the nearest that it ships.

Limits of what was checked
--------------------------

* Only tropa_core is drawn and extracted, with capacitance only. The other
  blocks are simulated from their schematics, with the kit's junction areas
  on every MOS and estimated wire loads between them, and the inductors are
  lumped models with a Q of 10.
* Into a mismatched antenna the protection is checked at 3:1 and 3.6 V,
  at 0 and 45 degrees, at tt, ff_hot and ff_cold once settled (see
  Ruggedness). The slow corners, the first cycles of a burst, a range change
  into the mismatch, other supplies and loads above 3:1 are not covered.
* The stress rows read every MOS of tropa_rf, thin pfets included, in
  steady state. The thin-oxide row is missed in two cases that they do not
  read: the control block's standard cells, whose off nfet_01v8 devices
  hold the whole vdd at rest (1.98 V at the fast corners, above 1.95 V), and
  the first fraction of a cycle after a change from the low to the high
  range into 50 ohm, when group B's lower devices pass 1.95 V gate to drain.
  No RF reaches the standard cells.
* ngspice gives no noise in a transient, and no noise figure or output noise
  is given here.
* The model holds at the supplies, temperature and 50 uA reference at which
  it was fitted, into 50 ohm. It carries no memory effects, no harmonics and
  no frequency dependence.
* The corners cross the transistors with the passives in the project's own
  crossings configuration (P1dB 11.64 dBm and PAE 26.9 % at ss_hot with
  resistors and capacitors low, a drop of 7.15 dB at ff_hot with them high,
  and the harmonics at both MIM edges), which runs only the rows that a
  crossing threatens.
