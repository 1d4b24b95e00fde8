Design review
=============

The plan was reviewed before design work by readers who had only the
specification, the architecture and the locked limits, and a second reading
of the plan added one case (DR11). The first circuit was then reviewed at
its landing by reading its netlists and rerunning its benches (R1 to R13),
and so were the signed-off amplifier (R14 to R25), the harmonic filter
landing (R26 to R29), and the ramp sequencer's power steps and the stress
documents (R30, R31). The plan beyond the specification had reviews of its
own (DR12 to DR16, DR17 to DR21).
Each finding below names the bench, row or run that now covers it. Rows of
signoff/tropa.toml run at the five locked corners on the extracted core;
rows of signoff/crossings.toml run at the crossings of the passives with the
transistors.

Review of the plan
------------------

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
       replica at the cells' finger density, with its source on a
       mid-node target set by a thin diode (tropa_bias).
     - stress rows at every corner; p1db_high at ss_cold and ss_hot; the
       bias bench prints vcg and the mid node at every corner
   * - DR2
     - Stress window on the limits, with up to 0.4 V of second harmonic on
       the drain and a falling thick threshold from ff cold to ff hot.
     - serious
     - Mid-node target and Cg chosen from a sweep so that the thin and
       thick margins are near equal at their worst corners; the fifth
       corner ff_hot at 1.98 V, 3.6 V and 85 C is in the locked corners.
     - stress rows at all five corners; ``make cgsweep``
   * - DR3
     - In the low range gate_b keeps 91 to 100 % of gate_a's swing through
       Cb, so cells 8 to 15 conduct on the peaks under a biased cascode.
     - serious
     - A 150 um thick shunt holds gate_b at vss for RF in the low range,
       and the interstage is tuned between both switch states.
     - stress rows (worst of both ranges); s11_low; low_range_drop; the
       stress command prints low_gate_b_swing_v
   * - DR4
     - An on nfet_01v8 enable switch with its gate at 1.98 V and its drain
       near vss holds 1.98 V gate to drain.
     - serious
     - The driver is turned off at its pfet_01v8 current source, every
       other switch of tropa_rf is an nfet_g5v0d10v5, and the control block
       supplies both polarities so tropa_rf has no logic gate.
     - stress_thin_oxide over every nfet_01v8 of tropa_rf; the stress log
       names the worst device
   * - DR5
     - At 2.5 mA the driver's gm is 13 to 16 mS, which cannot give gain from
       a shunt-feedback stage matched to 50 ohm.
     - serious
     - Driver of 320 um of nfet_01v8 at 7 mA, set from the reference.
     - driver_gm (drv bench) at every corner; gain_high and s11_high
   * - DR6
     - Gate manifolds under the drain manifold couple 9 to 67 fF drain to
       gate, moving the interstage resonance and threatening K above 1.
     - serious
     - Gates enter on the thin-device side and the drain leaves on the
       thick side with a vss strip between.
     - drain_to_gate_a and drain_to_gate_b in signoff/core.toml; gain_high,
       stability_k and low_range_drop on the extracted core
   * - DR7
     - Rb sized for a 4 ns time constant loads gate_a and starves group B of
       drive.
     - moderate
     - Rb is 5.7 kohm, far above gate_b's load, and Cb is about group B's
       own gate load rather than ten times it, because a larger Cb detunes
       the interstage in the low range (DR11, R3).
     - the settling check of pcomp, low and tx
   * - DR8
     - Lo of 4.5 nH at Q 10 with 0.35 pF on the drain costs 1.04 dB and
       leaves 0.16 dB of P1dB margin at ss and 3.0 V.
     - moderate
     - Output match retuned to the extracted drain capacitance (0.43 pF);
       the extracted core misses the 0.30 pF drain budget, and P1dB holds
       about 3 dB above the limit at ss_hot.
     - p1db_high at ss_cold and ss_hot; drain_capacitance in
       signoff/core.toml
   * - DR9
     - tx with RF from power-up costs about 20 extra pcomp runs.
     - moderate
     - tx settles the bias without RF and runs three bursts of 60 cycles.
     - CI time recorded in the README
   * - DR10
     - Every kit logic gate's nfet_01v8 holds the whole vdd at rest, 1.98 V
       at the fast corners.
     - no fix possible in kit cells
     - The stress rows cover tropa_rf only; the kit's standard-cell netlists
       also carry no junction areas.
     - stated in the README and in the datasheet's limits of what was
       checked
   * - DR11
     - A gate_b path loss budget of 0.3 dB needs Cb of about 14 times group
       B's gate load. The shunt switch then puts all of Cb across gate_a in
       the low range, the interstage falls off resonance and the low-range
       drop passes 8 dB.
     - serious
     - Worked through with R3: Cb is about group B's gate load, and the
       interstage is tuned in both switch states.
     - low_range_drop at every corner and crossing; the interstage runs in
       the design notes

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - The stress command found its P1dB drive with the compression deck's
       own 1.8 V and 3.3 V after the corner header, so the overdrive at
       3.6 V was 0.9 dB short at tt.
     - serious
     - The command drops the deck's supply parameters, checks the simulated
       supplies against the corner's and prints the supplies and drives.
     - tests/test_stress.py; both stress rows at every corner
   * - R2
     - Cell 0's cascode gate followed 5 % of the drain swing, because Cg was
       about six times the thick device's gate capacitance.
     - serious
     - Cg swept at tt, ss_hot and ff_cold; 0.15 pF chosen (12 to 15 % of
       the drain swing), with the mid-node targets raised to 1.2 V in the
       high range and lowered to 0.7 V in the low range, so that the worst
       thin and thick peaks (1.75 V at ff_hot, 4.86 V at ff_cold) keep
       margins of 10 and 12 %.
     - the stress command prints the coupling of each group; ``make
       cgsweep`` and its table in the design notes
   * - R3
     - Group B's gate takes about 45 % of gate_a's swing, because Cb is
       about group B's gate load.
     - moderate
     - Kept by design after runs: a Cb of twice the gate load, a switched
       compensation capacitor at gate_a and a series switch to gate_b were
       each built and run, and each cost P1dB and PAE or pushed the
       low-range drop past 8 dB (design notes). The interstage is retuned
       in both switch states on the extracted core.
     - gain_high, low_range_drop, p1db_high and pae_at_p1db at every corner
       and crossing
   * - R4
     - The driver's current was set by the supply, so the vdd rail ran
       from 8.6 to 21.5 mW over the corners.
     - moderate
     - A pfet_01v8 current source mirrored from the reference feeds the
       driver through RL; the vdd rail now runs from 10.1 to 16.3 mW.
     - the drv bench at every corner (driver_gm); the dc bench
   * - R5
     - The bias loop and its start-up were never run in CI.
     - moderate
     - Rows bias_loop_stability and bias_startup from the locked limits.
     - those rows at every corner
   * - R6
     - dc.sp and tx.sp included the standard cells by an absolute kit path.
     - moderate
     - The build writes a one-line include from PDK_ROOT, and the mapping
       script stops when PDK_ROOT is unset.
     - the build on a clean clone
   * - R7
     - tx cost about 15 CPU minutes a corner.
     - moderate
     - RF runs in three bursts and the time step follows the truncation
       error, so tx costs about two pcomp runs.
     - the clean-clone CI time in the README
   * - R8
     - Rollett K and Delta were computed by hand beside scikit-rf.
     - minor
     - K from scikit-rf's Network.stability, Delta from the S-matrix
       determinant.
     - tests/test_sp.py
   * - R9
     - At ss_hot with resistors and capacitors low, P1dB fell to 9.73 dBm
       and PAE to 20.1 %, because the mid-node target was iref times a
       res_high_po.
     - serious
     - The mid-node target is a thin diode at a set density, so no
       resistor corner reaches it; the matches are retuned on the extracted
       core and checked at both capacitor edges.
     - p1db_crossing and pae_crossing in signoff/crossings.toml; ``make
       crossings``
   * - R10
     - The staircase jumped from -25 to -13 dBm, so P1dB could be
       interpolated across a 12 dB gap.
     - serious
     - Steps 1 dB apart from -11 to -5 dBm; the measurement fails when
       the lower bracketing step is the small-signal one or the two are
       more than 1 dB apart.
     - tests/test_pcomp.py; pcomp, low and stress print the bracketing
       steps
   * - R11
     - RL was under the generator's 0.5 um length and Cin over its 30 um
       side.
     - moderate
     - Parallel resistors and MIM arrays within the generator ranges in
       every leaf cell.
     - the rows that moved, rerun at every corner
   * - R12
     - The drain manifold estimate of 40 fF was metal 4 over field.
     - moderate
     - The estimates are gone: every row now runs on the extracted core
       (0.43 pF at the drain), and the output match is retuned to it.
     - drain_capacitance in signoff/core.toml; the amplifier rows on the
       extraction
   * - R13
     - After a range change the bias took more than 100 ns to settle, and
       tx measured the low range while its gain still rose.
     - moderate
     - Separate output followers and a 300 uA vcg generator in the bias,
       vbias_b kept up in the low range, Rb cut to 5.7 kohm and Rg times Cg
       to 3 ns; range changes settle within 50 ns at every corner. tx
       checks each window's halves and compares the return to high with the
       first high window.
     - tx at every corner; range_settle_ns of the bias bench

Review of the signed-off amplifier
----------------------------------

The landing that drew the core and built the model, the control flow and the
datasheet was reviewed by rerunning CI on a clean clone, by reading its
netlists, benches, logs and waveforms, by running crossings that no
configuration holds, and by driving the amplifier into mismatched loads.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R14
     - 12 of the model bench's 15 block transients started from a failed
       operating point ("singular matrix" at drv_out and inside the series
       element, then "Transient op started"), because those nodes were
       joined only by capacitors, and nothing refused such a log.
     - serious
     - Every capacitor-only node of the model bench's decks (drv_out and
       the series element's inner node) has 1 Gohm to ground in every
       analysis, and every ngspice run of a command bench goes through
       measure.runlog, which refuses a log holding "Transient op",
       "stepping failed" or "singular matrix".
     - tests/test_runlog.py (a recorded log and each phrase alone); every
       command bench's ngspice run goes through measure.runlog
   * - R15
     - The model's low range and rail currents were checked against
       nothing, so a low range fitted from the high-range chain and a
       vdd_pa law fitted to the vdd current still met model_agreement.
     - serious
     - The bench runs the whole amplifier in the low range at the
       high-range P1dB drive and reads both rails' currents in both
       ranges, and prints the model's error against each. Each slip of
       the review, made in a scratch copy, failed its row at tt (low range
       6.27 dB, vdd_pa current 58 %).
     - model_low_range (0.5 dB), model_vdd_current,
       model_vdd_pa_current, model_vdd_current_low and
       model_vdd_pa_current_low (5 %) at every corner
   * - R16
     - The agreement was nearly circular: the law was fitted on exactly the
       reference's drive steps, and the comparison was made at the model's
       own P1dB drive.
     - serious
     - The blocks run their own drive steps half a dB off the reference's
       (refused within 0.25 dB). The error is read at the transistors' P1dB
       drive and at the model's own, and the larger stands. A whole-amplifier
       run 3 dB beyond the transistors' P1dB drive gives a second error,
       held to 0.5 dB by a row of the project's own.
     - model_agreement at every corner; pout_error_overdrive_db printed
   * - R17
     - The S-parameter sweep had one point inside 2.40 to 2.48 GHz and
       interpolated the band edges.
     - moderate
     - The sp bench adds a linear sweep of the band in each range, 17
       points 5 MHz apart with both edges, and the measurement refuses a
       band sweep without its edges or with a wider gap. Stability still
       comes from the wide sweep.
     - tests/test_sp.py; gain_high, s11_high and s11_low at every corner
   * - R18
     - The stretch row read 29.8 % at tt, missed by a choice of Cg rather
       than shown out of reach.
     - serious
     - Met with the harmonic filter in place, by a driver that takes its
       current source as its load at 4.5 mA and cells fed 1.75 times the
       reference (design notes, driver load and the stretch PAE).
     - pae_at_p1db_stretch at tt
   * - R19
     - The driver's pfet current source kept 0.16 V at 1.62 V, and the
       driver drew 5.96 to 7.98 mA against the 8.5 mA that its mirror set.
     - moderate
     - The driver's pfet_01v8_lvt current source (720 um, L 1 um) is its
       load, in place of RL, and keeps 0.76 V at ss_cold and 1.62 V. The drv
       bench prints the current against its target (the reference times the
       bias copy's and the source's ratios) at every corner. This departs
       from the architecture's resistor load, because RL took about 39 % of
       the driver's signal current and its drop left the source no
       headroom.
     - driver_current (within 10 %) and driver_gm at every corner
   * - R20
     - The stress runs checked settling on rf_out only, while vcg and the
       mid nodes still crept 1 to 2 mV per 10 cycles at cycle 80.
     - minor
     - The stress runs last 100 cycles, and the level of every node whose
       peaks are read must move by 2 mV or less between the last two groups
       of 10 cycles (at most 1.0 mV over the five corners in CI).
     - tests/test_stress.py; the stress rows at every corner
   * - R21
     - The model bench ran three ngspice processes at once inside one
       signoff worker and oversubscribed the cores in CI.
     - moderate
     - The bench runs one ngspice at a time. To keep CI within 30 minutes
       its reference staircase brackets the model's own P1dB drive with
       five steps, and the back chain runs nine steps of 25 cycles (design
       notes).
     - the clean-clone CI time in the README
   * - R22
     - Text out of step with the circuits (stress voltages read, the
       inductors' loss, renamed bias devices, the model's default
       parameters, the reset test on RTL only, the gate-level run's delay).
     - minor
     - The datasheet, README and design notes were mended, the model's
       defaults follow the tt fit, and the reset test also runs on the
       routed netlist.
     - logic_gate_reset (flow bench); reading
   * - R23
     - The nets between blocks carried no wire load outside the drawn core.
     - moderate
     - tropa_rf carries estimated wire loads on drv_out, gate_a, gate_b,
       drain and rf_out (14 to 25 fF), from the kit's Magic capacitance
       rules and a floorplan's lengths stated beside them, until those
       blocks are drawn.
     - every amplifier row at every corner and crossing
   * - R24
     - The second harmonic at rf_out was -15.8 dBc at tt near the P1dB
       drive and the third -25.7 dBc (-18.1 and -21.7 dBc at ff_cold),
       because the output network is a high-pass.
     - serious for a product
     - tropa_hf, an elliptic low-pass after Co (shunt C, a series Lt-Ct
       tank with its zero at 4.82 GHz, shunt C), with Co and Lo retuned so
       that the drain keeps its load. It loses 0.33 dB at tt and 0.38 dB at
       the capacitor-high corners (hf bench).
     - h2_dbc and h3_dbc at every corner and at the capacitor crossings;
       hf_loss at every corner; the datasheet's harmonics table
   * - R25
     - Into a 3:1 load at 3.6 V and 3 dB beyond the P1dB drive the
       thick-oxide peak reaches 5.94 V (tt), 6.14 V (ss_cold) and 6.34 V
       (ff_cold), and 5.64 V at 2:1 (ff_cold).
     - serious for a product
     - tropa_ovp senses the drain peak through a MIM divider, holds it on
       a thick-oxide follower, compares it with a threshold from a
       resistor ladder on vdd_pa (about 7.0 V of drain peak at 3.6 V) and
       lowers the driver's current by injecting up to about 40 uA into
       idrv. Into 3:1 at 3.6 V the eight-phase sweep with the protection
       (80 runs, every one settled) puts the thick-oxide peak at 5.42 V at
       most (ff_cold, high range, 45 degrees) and the thin-oxide peak at
       1.927 V at most (ff_hot, high range, 270 degrees, where the
       protection rests). A burst's first cycles still pass the
       thick-oxide limit; the datasheet states for how long.
     - vswr_thin_oxide and vswr_thick_oxide (the mismatch runs of the
       stress command at each corner's worst phases: 45 and 270 degrees,
       315 at ss_hot, in the high range and 0 degrees in the low range);
       make vswr-sweep, recorded in doc/notes.rst

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR12
     - A 2f0 drain trap with Q-10 inductors costs 0.25 to 0.80 dB for 16 to
       25 dB of suppression, and at the MIM corners its notch moves off 2f0
       and suppression falls to 7 to 12 dB.
     - serious
     - No drain trap. tropa_hf is a low-pass section on the 50 ohm side,
       whose corner moves only a few percent with the MIM, with a loss
       budget of 0.4 dB.
     - h2_dbc and h3_dbc at every corner and at the capacitor crossings;
       hf_loss; the PAE rows
   * - DR13
     - Above its notch a drain trap resonates with the drain capacitance
       near 3f0 and raises the third harmonic.
     - serious
     - No trap alone, as for DR12.
     - h3_dbc; stability_k with tropa_hf in place
   * - DR14
     - An over-voltage loop may act inside the locked 50 ohm benches, and a
       loop that settles in 200 ns leaves every burst start at the full
       swing for that time.
     - serious
     - The loop is an integrator that rests against a clamp with the
       valve near 0.02 uA, so into 50 ohm it takes almost nothing from
       idrv while the held peak is below the threshold: at most 0.56 uA
       over the staircase (ff_cold, top step). The threshold sits about
       0.2 V of drain peak above the highest 50 ohm step (ff_cold, -5
       dBm, 6.82 V). The loop's overshoot stays within 20 %, but it
       settles in 285 ns at ss_hot, not 200 ns, once the ovp bench runs
       until the current has settled (doc/notes.rst, The protection's
       settling); ovp_loop_settle is on signoff/pending. It does not limit the peak from the
       first cycle: a burst that starts into the mismatch, and a range
       change from low to high into it, hold the thick oxide above 5.5 V
       until the idrv node has moved, and a range change also lifts the
       thin oxide of group B's lower devices past 1.95 V for up to
       2.9 ns (2.04 V), whatever the load. The datasheet states how long
       and how far, with the runs; the ramp sequencer, which brings the
       drive up over microseconds, is the planned cure for the burst
       start.
     - ovp_idle_staircase (pcomp), ovp_idle_stress (stress), ovp_idle
       (ovpq), ovp_loop_overshoot and ovp_loop_settle (ovp), all at every
       corner; ovp_idle_staircase_crossing; the burst start's first
       cycles printed by the stress command's mismatch runs in CI
       (first_*_over_ns, first_*_max_v); make vswr-change for the range
       change
   * - DR15
     - The low range under mismatch is not benched, and its idle cells'
       mid nodes can reach 2.0 to 2.2 V at 3:1.
     - serious
     - The vswr bench runs both ranges. At 3:1 the low range stays below
       the threshold, so the protection rests there, and its thick-oxide
       peak is at most 5.40 V (ff_cold, 0 degrees) and its thin-oxide
       peak at most 1.873 V over the eight phases (sweep with the
       protection). The idle cells' mid nodes settle slowly, held only by
       leakage: the bench runs 700 cycles, and a 3000-cycle run at
       ss_cold shows that the thick-oxide peak does not move as they
       settle and the thin-oxide peak falls.
     - vswr_thin_oxide and vswr_thick_oxide in both ranges at every
       corner; the 3000-cycle run in doc/notes.rst
   * - DR16
     - Lowering the cells' gate bias for 3:1 takes their gate minimum to
       about -0.65 V and the thin gate-drain peak to 2.0 to 2.1 V.
     - serious
     - tropa_ovp acts on the driver's current only, through idrv, and its
       limit device caps the injection near 40 uA of the 50 uA reference,
       so the driver keeps at least 0.9 mA, above gm = 1/Rf.
     - vswr_thin_oxide (at most 1.927 V over the eight-phase sweep);
       with the ramp, the stress command's high-range run at code 12,
       the highest code at the replica's floor, at every corner, and
       make stress-codes for every code (doc/notes.rst), where both
       peaks are highest at code 15 at every corner, since the steps
       that take the replica's units off also lower the driver's swing

Review of the harmonic filter landing
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R26
     - The driver's pfet_01v8_lvt load holds 1.81 V source to drain at
       ff_hot and no row read a thin pfet.
     - serious
     - The stress and vswr figures now read every MOS of tropa_rf, thin
       pfets (pfet_01v8, pfet_01v8_lvt, pfet_01v8_hvt) and nfet_01v8_lvt
       included, and refuse a MOS of any other oxide. tropa_ovp's and
       tropa_ramp's thin pfets are read the same way. The fixture's
       instance line is read with its continuations, and a test checks
       that every MOS line of every block is read once (327 thin and 172
       thick devices on the extracted core). Reading tropa_ramp found its
       thin hold-offs holding the whole vdd gate to drain (1.98 V at
       ff_hot), and they are now pfet_g5v0d10v5.
     - stress_thin_oxide, vswr_thin_oxide; the device counts in the
       stress log
   * - R27
     - The thin-oxide peak rose to 1.8405 V at ff_hot with the new driver
       load.
     - moderate
     - Out of reach within the other rows, after three recorded
       attempts (doc/notes.rst). The worst device is a lower device of
       cells 0 to 7, gate to drain, whose mid node at the drain peak
       stands at 1.785 V at ff_hot. A lower mid-node target (M22 of
       tropa_bias at 20 um) brings the row to 1.785 V but takes
       vswr_thick_oxide to 5.56 V at ss_cold, since into 3:1 the
       cascode gains what the mid node loses. The row reads 1.842 V at
       ff_hot (0.108 V of margin).
     - stress_thin_oxide
   * - R28
     - h3_dbc is -30.78 dBc at ss_cold, 0.8 dB inside its row.
     - moderate
     - The filter and the output match were resized together (C1
       0.47 pF, Lt 1.33 nH, Ct 0.78 pF, C3 0.41 pF, Co 1.15 pF, Lo
       3.87 nH), which holds h3 at -32.20 dBc or lower at every corner
       and crossing (ss_cold) with h2 at -32.27 dBc or lower and hf_loss
       at 0.395 dB. Three sizings were tried, recorded in doc/notes.rst.
     - h3_dbc, h3_dbc_crossing, h2_dbc, hf_loss
   * - R29
     - CI took 25 min 44 s on a clean clone, 523 s of it the faults.
     - serious for CI
     - Open. Every planted fault falls on a short bench: the interstage
       switch's polarity on low_range_drop_crossing, one low-bench run
       at a single crossing; the protection's swap on ovpq, a 200 ns
       bench of the block alone; the control block's faults on the
       logic bench in Icarus. tx ends after its last window. With the
       ramp the clean-clone run of 194f675 took 3,102 s (51 min 42 s), over the
       budget, because dc and tx carried the control block's 121 cells in
       transistors through the ramp (doc/notes.rst, CI time with the
       ramp). dc and tx now include the same netlist as XSPICE logic,
       cell for cell (rtl/evt_view.py, generated in the build): dc fell
       from 305 s to 54 s at tt with the same figures but the cells' own
       0.01 mW. The ctrl bench's sequence runs on both views at tt
       (ctrl_sequence, ctrl_sequence_evt). The clean-clone runs of
       6b13eeb, df798ad and 01d2586 took 1,637 s, 1,744 s and 1,794 s
       (27 min 17 s to 29 min 54 s) with the same benches, the ovp bench
       lengthened to 400 ns included: within the budget, with almost no
       margin left.
     - the clean-clone CI time in the README; ctrl_sequence and
       ctrl_sequence_evt

Review of the ramp sequencer plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR17
     - high_en falls on the first edge after en, so a burst end drops 5
       to 7 dB in one edge, and en raised during a ramp-down sends the
       code to 0.
     - serious
     - high_en is a flip-flop loaded with bias_en's next state and not
       range_lo, so it falls with bias_en one step after code 0. en
       raised while bias_en is high counts up from the present code, and
       the code, bias_en and high_en move at most once every 4 clk
       cycles.
     - logic bench (logic_bench, every step of the code checked against
       the model's counter, with the sequences "disable in the high
       range", "en low during the ramp" (en low for 1 to 3 clk), "en low
       after the ramp" and "enable right after a release"), the
       gate-level bench on the routed netlist
       (logic_gate_bench), the reset test, and the planted fault
       ctrl_ramp_release
   * - DR18
     - A DAC linear in current gives 3.2 to 4.1 dB between neighbouring
       codes.
     - serious
     - The driver's load is split into segments, and at codes 6, 9, 10
       and 12 a feedback leg is taken out of the driver instead; both
       were sized from code sweeps for about 1.5 dB of output a code,
       and the replica's feed adds its units at codes 13 to 15.
     - ramp_span_db, ramp_step_db and ramp_falls at every corner (model
       bench, whole amplifier at codes 0, 1, 2, 5, 8, 11 and 15 and each
       corner's largest step); make ramp-sweep for all sixteen codes,
       recorded in doc/notes.rst
   * - DR19
     - At low codes the bias starts late and lags, and a bench of
       tropa_bias alone does not see idrv.
     - serious
     - The idrv diode keeps its full current and the driver steps by
       switching segments of its pfet load onto idrv. An 84 um segment
       of the load is always on, and a 2.5 uA floor feeds the replica at
       code 0, so the first step starts from a biased state. The load has L =
       0.6 um, so that a segment's gate settles quickly.
     - ramp_settle_ns at every corner (ramp bench: tropa_bias and
       tropa_ramp with tropa_drv on idrv, the interstage and the core as
       load, thirty code steps, judged on the driver's current,
       replica_d and vbias_a)
   * - DR20
     - The protection subtracting from a ramped current is not a minimum.
     - serious
     - The ramp does not scale idrv, so the protection's current out of
       idrv lowers the reference of every segment alike, a ceiling on
       the driver's reference whatever the code. Below code 13 the
       driver's current is smaller and the drain peak lower, so the
       loop rests there.
     - vswr_thin_oxide and vswr_thick_oxide (vswr runs of the stress
       command, with tropa_ramp in place); ovp_idle and the ovp bench
   * - DR21
     - A model fitted at every code and stress at every code take CI past
       30 minutes.
     - serious
     - The model is fitted at codes 0, 1, 2, 5, 8, 11 and 15, each run
       single-drive from its operating point (60 cycles, 120 at code 0),
       and each corner adds the neighbouring pair with its largest step
       from the sweep. The stress command adds one code (12). The full
       sweeps are make ramp-sweep and make stress-codes, recorded in
       doc/notes.rst. CI still took 3,102 s (51 min 42 s) (R29).
     - the clean-clone CI time in the README; model_ramp, ramp_span_db,
       ramp_step_db, ramp_falls

Review of the power steps and the stress documents
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R30
     - S11 misses -8 dB at the pwr ceilings 5 and 8 (-6.33 dB, ss_hot,
       code 5).
     - serious
     - Feedback legs on the level lines lower Rf as the ramp lowers gm.
     - s11_high_ceilings, s11_low_ceilings (sp bench at codes 15, 11, 8
       and 5)
   * - R31
     - Thin-oxide row called met, though the control cells and a range
       change into 50 ohm pass 1.95 V; harmonic claim unconditioned; iref
       "near vdd".
     - moderate
     - Stated, and listed on signoff/pending; claim narrowed; pin
       corrected.
     - README, datasheet, signoff/pending
