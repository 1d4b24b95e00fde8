TROPA datasheet
===============

TROPA is a two-range power amplifier for the 2.40 to 2.48 GHz radio of a
wireless microcontroller, on SKY130. In the high range all sixteen
capacitively coupled cascode cells conduct and it delivers at least 9 dBm at
1 dB compression into 50 ohm. In the low range cells 8 to 15 are held off and
the output at the same drive falls by 4 to 8 dB, for short links at lower
power. A resistive-feedback driver on the 1.8 V rail feeds the cells on the
3.3 V rail through a series-C, shunt-L interstage, and a series-C, shunt-L
output match presents the cells' optimum load to a 50 ohm antenna port. A
replica-mirror bias sets every current from a 50 uA reference, and a
registered control block turns the enable and range pins into bias enables on
one clock edge.

.. image:: tropa_core.png
   :width: 60 %

The output cell array, tropa_core, is the drawn part of the IP (above, made
by ``make picture`` from the GDS that ``make layout`` writes). Its sixteen
cells stand in two rows of eight, groups A and B interleaved, with the gate
manifolds entering from the left and the drain manifold leaving on the right.
The inductors (Li of the interstage and Lo of the output match) are lumped
models with a Q of 10 at 2.45 GHz and are placed outside the drawn core.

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
iref       analog     input       near vdd            reference current, 50 uA into the pin
clk        digital    input       0 to vdd            control clock, 32 MHz
rst_n      digital    input       0 to vdd            asynchronous reset, active low
en         digital    input       0 to vdd            amplifier on when high, sampled on clk
range_lo   digital    input       0 to vdd            low range when high, sampled on clk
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
the bias and cells 0 to 7, and high_en turns on cells 8 to 15.

=====  ====  ========  =======  =======  ==========
rst_n  en    range_lo  bias_en  high_en  State
=====  ====  ========  =======  =======  ==========
0      x     x         0        0        off
1      0     x         0        0        off
1      1     0         1        1        high range
1      1     1         1        0        low range
=====  ====  ========  =======  =======  ==========

After bias_en rises, the bias settles within 101 ns at every corner (the
bias bench's bias_startup, 66 to 101 ns; the specification allows 1 us), and
a range change settles within 50 ns (the bias bench's range_settle_ns, 28 to
50 ns). Both come from the schematic of tropa_bias in the CI runs named
below. In the low range the interstage's shunt switch holds gate_b at vss
for RF and DC, and cells 8 to 15 keep their cascode gates biased.

Figures and their sources
-------------------------

Every figure below names its source. "Extracted core" means that tropa_core
is simulated from its capacitance-only Magic extraction, with the driver,
interstage, output match, bias and control block from their schematics (kit
transistors, res_high_po and cap_mim_m3_1, lumped inductors with a Q of 10).
"Model" means the real-number model below. The amplifier tables come from
the CI run of ``signoff run signoff/tropa.toml`` on commit c5c7703, whose
circuits are those of this release (the clean-clone CI run of commit 213bc6e
printed the same figures), and the quiescent power from
``signoff sim signoff/tropa.toml dc`` at the five corners on the same
circuits (run build/datasheet/dc).

High range
----------

Extracted core, benches pcomp (compression staircase), sp (S-parameters) and
tx (the whole IP with its control block, at -15 dBm of drive).

================================  =======  =======  =======  =======  =======  ===============
Figure                            tt       ss_hot   ss_cold  ff_hot   ff_cold  Limit
================================  =======  =======  =======  =======  =======  ===============
P1dB (dBm)                        13.35    11.94    13.33    13.34    14.28    9 or more
drive at P1dB (dBm)               -7.73    -7.54    -8.85    -6.21    -9.46
PAE at P1dB (%)                   29.8     26.1     33.2     26.7     32.0     20 or more
DC power at P1dB (mW)             72.1     59.3     64.5     80.0     83.3
gain, least in band (dB)          21.72    20.17    22.84    20.16    24.32    14 or more
S11, worst in band (dB)           -12.2    -11.3    -11.5    -12.7    -11.1    -8 or less
Rollett K, least 0.1-10 GHz       5.91     7.10     5.06     7.46     4.27     above 1
abs(delta), most 0.1-10 GHz       0.867    0.815    0.837    0.890    0.918    below 1
gain in tx at -15 dBm (dB)        21.97    20.38    23.16    20.49    24.58    14 or more
================================  =======  =======  =======  =======  =======  ===============

At tt the PAE at P1dB is 29.8 %, short of the specification's stretch goal
of 30 %, which gates nothing.

Low range
---------

Extracted core, benches low (the high-range staircase, then the low range at
the same steps), sp and tx. The drop is the low range's output below the high
range's at the high range's P1dB drive. The low range's own P1dB is read from
the same runs (``make plots``, run build/plots/drive) and is not a row of the
specification.

================================  =======  =======  =======  =======  =======  ===============
Figure                            tt       ss_hot   ss_cold  ff_hot   ff_cold  Limit
================================  =======  =======  =======  =======  =======  ===============
drop at high-range P1dB (dB)      6.32     6.97     6.34     6.27     5.34     4 to 8
S11, worst in band (dB)           -13.4    -13.7    -13.8    -13.2    -11.2    -8 or less
gain in tx at -15 dBm (dB)        15.77    13.73    16.36    15.18    19.06
P1dB (dBm)                        6.6      4.1
================================  =======  =======  =======  =======  =======  ===============

Power
-----

Quiescent power is read in the high range with no RF, after power-up, reset
and enable (bench dc, extracted core, run build/datasheet/dc). It includes
the 50 uA reference, which the bench draws from vdd (90 uW at 1.8 V).

================================  =======  =======  =======  =======  =======  ===============
Figure                            tt       ss_hot   ss_cold  ff_hot   ff_cold  Limit
================================  =======  =======  =======  =======  =======  ===============
from vdd (mW)                     13.14    10.66    10.06    16.30    15.17
from vdd_pa (mW)                  24.23    20.49    19.69    29.01    28.58
quiescent power (mW)              37.36    31.14    29.74    45.31    43.75    70 or less at tt
off, in reset (mW)                0.092    0.083    0.083    0.103    0.102
================================  =======  =======  =======  =======  =======  ===============

Stress margins
--------------

The stress bench finds the high-range P1dB drive at vdd_pa of 3.6 V, then
drives 3 dB above it in each range and reads the peak drain-source and
gate-drain voltage of every nfet_01v8 and nfet_g5v0d10v5 of tropa_rf
(extracted core).

================================  =======  =======  =======  =======  =======  ===============
Figure, vdd_pa = 3.6 V            tt       ss_hot   ss_cold  ff_hot   ff_cold  Limit
================================  =======  =======  =======  =======  =======  ===============
thin-oxide peak (V)               1.649    1.696    1.541    1.754    1.636    1.95
thick-oxide peak (V)              4.416    3.972    4.476    4.401    4.859    5.5
================================  =======  =======  =======  =======  =======  ===============

The least margins are 10 % on the thin oxide (ff_hot) and 12 % on the thick
oxide (ff_cold).

Area
----

tropa_core is 12,724 um2 (signoff's LVS figure tropa_core.area_um2). It is
the only drawn block. The driver, interstage, output match, bias and control
block are delivered as schematics and synthesisable logic, and their area is
not given here. The two inductors (4.4 nH and 3.8 nH) lie outside the core.

Curves
------

.. image:: plot_drive.png

Output power, gain and PAE against drive in both ranges at tt and ss_hot,
made by ``make plots`` (doc/plots/drive.py on run build/plots/drive, which
runs the pcomp and low benches on the extracted core at commit c68237e).

.. image:: plot_sparameters.png

S21, S11, Rollett K and abs(delta) from 0.1 to 10 GHz in both ranges at tt and
ff_cold, made by ``make plots`` (doc/plots/sparameters.py on run
build/plots/sparameters, the sp bench on the extracted core at commit
c68237e).

.. image:: plot_cgsweep.png

The cascode-gate capacitor Cg against both stress peaks, P1dB and PAE, made
by doc/plots/cgsweep.py from the table that ``make cgsweep`` wrote on the
extracted core. At 0.42 pF and 1.2 pF the sweep's ff_cold points were refused
by the measurement, because the first drive step was already compressed, and
they are not drawn.

Model
-----

model/tropa_model.sv is a real-number SystemVerilog model with the pins of
TROPA. rf_in carries the available drive in dBm and rf_out the output power
in dBm, with rf_out_phase the AM-PM in degrees, and the rail currents come out
on i_vdd and i_vdd_pa. The control block inside the model is the RTL, so en,
range_lo and rst_n act through the same registers as in silicon. In each range
the output follows the Rapp law, with small-signal power gain G, saturated
power P_sat and smoothness s, and the rail currents grow from their
quiescent value with the output amplitude::

   p_out = p_lin / (1 + (p_lin / P_sat)^s)^(1/s),   p_lin = G p_in
   phase = PHI_sat u / (1 + u),                     u = p_lin / P_sat
   i     = I_q + K v_out^N,                         v_out = sqrt(2 (50 ohm) p_out)

Off, and for 1 us (the specification's settling bound) after bias_en rises,
the output is the drive times the isolation and the rails draw their off
currents.

The model bench fits these parameters at each corner from block runs, never
from the whole amplifier. It measures the driver's output impedance and the
input impedance of the interstage, core and output match in each range, runs
the driver (with its bias) through the compression staircase into that input
impedance, and runs the interstage, core and output match (with their bias)
from a source with the driver's output impedance at the open-circuit voltage
that the driver gave. The cascade of the two gives output power and phase at
each step, and the rail currents come from each block's own supply. It then
runs the model in Icarus at the model's own high-range P1dB drive (where the
fitted law has lost 1 dB) and compares it with the whole amplifier's
compression staircase, read at that drive between its 1 dB steps.

The fitted parameters and the agreement at each corner, from the model bench
run at the five corners on the circuits of this release (``signoff sim
signoff/tropa.toml model``, run build/datasheet/model). The transistor
figure is the whole amplifier's high-range staircase on the extracted core,
read at the model's P1dB drive.

=====================================  =======  =======  =======  =======  =======
Parameter or figure                    tt       ss_hot   ss_cold  ff_hot   ff_cold
=====================================  =======  =======  =======  =======  =======
G, high range (dB)                     22.09    20.48    23.21    20.55    24.76
P_sat, high range (dBm)                14.70    13.55    14.66    14.31    15.76
s, high range                          2.54     2.28     2.51     3.08     2.44
PHI_sat, high range (deg)              12.5     10.7     6.8      16.5     16.9
G, low range (dB)                      16.02    14.01    16.56    15.34    19.42
P_sat, low range (dBm)                 8.82     6.95     9.34     8.05     10.84
I_q vdd, high range (mA)               7.24     6.52     6.14     8.18     7.60
I_q vdd_pa, high range (mA)            7.15     6.63     6.38     7.89     7.85
I_q vdd_pa, low range (mA)             3.66     3.44     3.17     4.06     3.91
isolation, off (dB)                    -45.5    -47.5    -47.6    -44.1    -43.7
P1dB drive of the model (dBm)          -7.78    -7.63    -8.98    -6.20    -9.51
P1dB drive of the transistors (dBm)    -7.73    -7.54    -8.85    -6.21    -9.46
transistors at that drive (dBm)        13.33    11.89    13.27    13.34    14.25
model at that drive (dBm)              13.31    11.84    13.23    13.35    14.25
model error (dB), limit 0.5            0.018    0.046    0.039    0.013    0.000
=====================================  =======  =======  =======  =======  =======

The driver's output impedance is 27.5 - j0.9 ohm at tt and the input
impedance of the interstage is 116 + j41 ohm in the high range, so the driver
drives the interstage nearly as a voltage source and the split at its drain
holds into compression. The Rapp law fits the block cascade within
0.07 dB and the current law within 0.08 mA in both ranges at every corner of
that run.

.. image:: plot_model.png

The model's long record (output power, gain, AM-PM and vdd_pa current from
-30 to +5 dBm of drive in both ranges, at tt and ss_hot, with the parameters
that the model bench fitted there), made by ``make model-record`` (run
build/model/record). These curves come from the model, not from
transistors. The law was fitted on drive steps from -25 to -5 dBm, so the
curves above -5 dBm of drive extrapolate it into saturation.

Control block
-------------

The control block (two dfrtp_1 registers with asynchronous reset and the
range decode, 71 um2 of cells after synthesis) is taken through the stock
OpenROAD flow on sky130hd by ``make flow`` (flow/config.mk, run
build/logic/sim_flow), timed at the kit's ss 100 C 1.60 V and ff -40 C
1.95 V Liberty corners with a 5 % derate on every delay, on a 60 um by
60 um die. The flow adds five hold buffers at the pins.

=======================================  ================  ===============
Figure                                   Value             Limit
=======================================  ================  ===============
worst setup slack, 32 MHz (ns)           22.07 (slow)      0 or more
worst hold slack (ns)                    0.135 (fast)      0 or more
DRC, routing and antenna violations      0                 0
failed checks, control bench (RTL)       0 of 413          0
failed checks, routed netlist            0 of 413          0
unknown outputs after reset              0                 0
=======================================  ================  ===============

The control bench runs the model with its control block in Icarus through
reset, enable in each range, a range change while on, disable and a reset in
the middle of a sequence, and checks bias_en, high_en, their complements,
the output power and the rail currents after each step. The same bench runs
again with the routed gate-level netlist and the kit's cell models in place
of the RTL. The kit has no Liberty at 1.62 V or 1.98 V, so the flow's
corners are the nearest that it ships.

Limits of what was checked
--------------------------

* Only tropa_core is drawn and extracted, with capacitance only. The other
  blocks are simulated from their schematics, with the kit's junction areas
  on every MOS, and the inductors are lumped models with a Q of 10.
* The stress rows cover every nfet_01v8 and nfet_g5v0d10v5 of tropa_rf. They
  do not cover the control block's standard cells, whose nfet_01v8 devices
  hold the whole vdd (1.98 V at the fast corners, above 1.95 V) at rest. No RF
  reaches those cells.
* ngspice gives no noise in a transient, and no noise figure or output noise
  is given here.
* The model holds at the supplies, temperature and 50 uA reference at which
  it was fitted. It carries no memory effects, no harmonics and no
  frequency dependence.
* The corners cross the transistors with the passives in the project's own
  crossings configuration (P1dB 11.07 dBm and PAE 23.6 % at ss_hot with
  resistors and capacitors low, and a drop of 7.34 dB at ff_hot with them
  high), which runs only the rows that a crossing threatens.
