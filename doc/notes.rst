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

Load-pull
---------

Not run yet.
