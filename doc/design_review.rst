Design review
=============

The plan was reviewed before design work by readers who had only the
specification, the architecture and the locked limits. Each finding below
was worked through with the kit's model cards and built into the first
circuit. The last column names the bench or run that now covers it, and says
so where that bench is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1
     - vcg taken from vdd leaves the mid node at 0.92 to 1.24 V at the
       drain peak, so the thick device holds 5.56 to 5.88 V at 3.6 V, and
       at ss with 3.0 V the cascode gate falls to 1.25 V at the trough.
     - serious
     - vcg is generated on vdd_pa by a diode-connected nfet_g5v0d10v5
       replica fed from a mirrored copy of iref, with its source at the
       target mid-node voltage (tropa_bias).
     - stress rows at every corner; p1db_high at ss_cold and ss_hot; the
       bias bench prints vcg and the mid node at any corner
   * - DR2
     - Stress window on the limits, with up to 0.4 V of second harmonic on
       the drain and a falling thick threshold from ff cold to ff hot.
     - serious
     - Mid node held between 1.4 and 1.6 V at the drain peak, lower gate at
       -0.15 V or higher, drain peak budget 7.0 V; the fifth corner ff_hot
       at 1.98 V, 3.6 V and 85 C is in the locked corners.
     - stress rows at all five corners
   * - DR3
     - In the low range gate_b keeps 91 to 100 % of gate_a's swing through
       Cb, so cells 8 to 15 conduct on the peaks under a biased cascode.
     - serious
     - A thick shunt switch holds gate_b at vss for RF in the low range, and
       the interstage is tuned between both switch states; the stress bench
       runs both ranges at the same drive.
     - stress rows (worst of both ranges); s11_low; low_range_drop; the
       stress command prints low_gate_b_swing_v, the fundamental on gate_b
       in its low-range run (0.064 to 0.144 V at ff_cold, tt and ss_hot)
   * - DR4
     - An on nfet_01v8 enable switch with its gate at 1.98 V and its drain
       near vss holds 1.98 V gate to drain.
     - serious
     - The driver header is a pfet_01v8, the low-range shunt is an
       nfet_g5v0d10v5, and the control block supplies both polarities so
       tropa_rf has no logic gate.
     - stress_thin_oxide over every nfet_01v8 of tropa_rf; the stress log
       names the worst device
   * - DR5
     - At 2.5 mA the driver's gm is 13 to 16 mS, which cannot give gain from
       a shunt-feedback stage matched to 50 ohm.
     - serious
     - Driver of 320 um of nfet_01v8 at 7.8 mA, gm 78 mS at tt.
     - gain_high and s11_high at every corner; a driver bench that prints gm
       at every corner is not built yet
   * - DR6
     - Gate manifolds under the drain manifold couple 9 to 67 fF drain to
       gate, moving the interstage resonance and threatening K above 1.
     - serious
     - Gates enter on the thin-device side and the drain leaves on the
       thick side with a vss strip between; the schematic carries 1 fF of
       drain-to-gate coupling on each gate net.
     - gain_high, stability_k and low_range_drop on the schematic with the
       estimate; the extracted-core row waits for the drawn core
   * - DR7
     - Rb sized for a 4 ns time constant loads gate_a and starves group B of
       drive.
     - moderate
     - Rb is 53 kohm of res_high_po, so it does not load gate_a, and the
       long time constant is allowed because a gate draws no DC current.
       Cb is 0.46 pF, about group B's own gate load rather than ten times
       it, because the shunt puts all of Cb across gate_a in the low range
       and a larger Cb detunes the interstage there (see the design notes).
       Group B then gets 47 % of gate_a's swing at tt, and the gain and
       compression rows hold with that.
     - the settling check of pcomp and low (cycles 21 to 40 against 41 to
       60 within 0.05 dB)
   * - DR8
     - Lo of 4.5 nH at Q 10 with 0.35 pF on the drain costs 1.04 dB and
       leaves 0.16 dB of P1dB margin at ss and 3.0 V.
     - moderate
     - Load line and output match taken from the load-pull of tropa_core.
     - p1db_high at ss_cold and ss_hot; the load-pull run in the design
       notes
   * - DR9
     - tx with RF from power-up costs about 20 extra pcomp runs.
     - moderate
     - tx settles the bias without RF and runs RF for 200 ns only.
     - CI time recorded in the README
   * - DR10
     - Every kit logic gate's nfet_01v8 holds the whole vdd at rest, 1.98 V
       at the fast corners.
     - no fix possible in kit cells
     - The stress rows cover tropa_rf only; the kit's standard-cell netlists
       also carry no junction areas.
     - stated in the README; the datasheet is not written yet
