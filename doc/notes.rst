Design notes
============

Design failures met while building the first circuit, each with its cause
and its fix, and the runs behind the choices that the benches do not show.
Figures are from the schematic.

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
the mid-node reference in the low range only (R9 and M40 in tropa_bias), so
vcg drops by about 0.3 V when the range is low and the high range keeps its
headroom. The worst thin-oxide peak is now 1.78 V (ss_hot, 3.6 V).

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

ngspice selects the SKY130 model bin by the total width of a device, not by
the width of a finger. A replica of 4 um in two fingers gave 45 % less
current a finger than the 32 um cell at the same gate voltage, because it
falls in another bin. The replica is therefore 8 um in four fingers at
100 uA, a 1:4 copy of one cell, which shares the cell's bin.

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

Crossings of the ranges
-----------------------

The sp, pcomp and low benches were run once outside CI at the fast and hot
crossing with low supplies (ff, 85 C, vdd 1.62 V, vdd_pa 3.0 V), with
`signoff sim signoff/tropa.toml sp pcomp low --corner ff_hot --at vdd=1.62
--at vdd_pa=3.0 --samples 0`. Every row held there: P1dB 11.6 dBm, PAE
25.9 %, gain 22.2 dB, S11 -12.1 dB in the high range and -13.0 dB in the low
range, K 8.1, |Delta| 0.88 and a low-range drop of 5.9 dB. The bias bench
at the same crossing gave vcg 1.97 V, a mid node of 0.92 V, 6.6 mA in the
sixteen cells and settling in 222 ns, and the control bench counted no
errors (ctrl_errors 0 at ff_hot with vdd 1.62 V). The slow and cold
crossing is the locked ss_cold corner. Passives against transistors (typical
transistors with high or low resistors and capacitors) was not run, because
the locked corners move the passives with the process.
