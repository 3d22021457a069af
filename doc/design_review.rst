Design review
=============

The plan was reviewed once before any circuit existed, by reviewers who had no part in it and worked concrete cases by hand. The table below carries each finding into this design: the failing case, its severity, what the circuit does about it, and the run that covers it. Figures named here come from the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - The regulated-cascode loop at 4 nA. The 1 pF of the source puts a pole near 20 kHz on the input node, and a 10 nA amplifier into 0.3 pF crosses over at about 50 kHz with 8 to 24 degrees of margin.
     - serious
     - The regulating amplifier runs near 1 nA with a cap_cmim on its output, so the loop crosses near 5 kHz, well below the input pole. Its input is referred to an internal PMOS diode node, which holds the input between 0.48 and 0.58 V.
     - Row conveyor_stability at 4 nA and 200 nA, every corner (bench conveyor_loop).
   * - 2
     - Normalizer tail headroom. With S3/S1 of 12, a sum (I1 + I2) of 0.8 IB after a run of zeros at 20 nA leaves the tail 72 to 92 mV at slow and 0 C, and IB runs low on the zeros only.
     - serious
     - S3/S1 is 90, taken from the slow-corner operating point with I1 + I2 = 0.8 IB rather than from the kappa of the model cards. The output pair has the same 1 um channel as the input diodes, so both pairs share one kappa, and it is no wider than that ratio needs (360 um), because its gate-to-drain tunnelling at fast grows with W. The tail is one long bias unit without a cascode.
     - Project row tail_margin at slow (bench normalizer_op, at least 100 mV); row flatness at slow.
   * - 3
     - Bandwidth budgeted node by node. Two poles near 29 kHz already give 20 kHz, and the larger S3/S1 of finding 2 loads node A further.
     - serious
     - The budget is for the chain. Every node outside vlog, the input diodes and the output mirror is placed above 100 kHz.
     - Row bandwidth at slow (bench bandwidth). Until the conveyor and normalizer are drawn it runs on the schematic.
   * - 4
     - Log stage at ff, 1.32 V and 70 C. The lv NMOS threshold is low enough that a diode-connected log device at 4 nA sits near 45 mV, below 4 UT, so it leaves saturation while its copies do not and compresses the on/off ratio.
     - serious
     - Sizing cannot hold the gate at 150 mV without strong inversion at 200 nA, so the log device has a level-shifted connection: a 1 nA drain hold amplifier holds its drain near 0.2 V and drives its gate (vlog). The gate itself still sits at 45 mV at fast and 4 nA. Every NMOS diode that carries a few nA is a long stack.
     - Project row vlog_floor: the log device's drain at 4 nA, every corner, at least 150 mV (bench conveyor_op, which also prints vlog).
   * - 5
     - Moderate inversion understated. At an inversion coefficient of 0.1 the input diodes expand the loop by 0.56 dB more at 200 nA than at 20 nA, with signs that differ by corner.
     - moderate
     - Flatness is taken as a signed sum at each corner. The input diodes are W/L 4: wider diodes would stay in weak inversion longer, but through finding 2 they would widen the output pair, whose gate tunnelling at fast costs more at 20 nA than moderate inversion costs at 200 nA. The source loss at 20 nA works against the expansion at 200 nA.
     - Rows flatness and flatness_600, every corner (benches flatness and flatness_wide).
   * - 6
     - Trim DAC switch leakage at 70 C. At 30 pA for each off switch the mid-scale step grows to 2.4 LSB, and the mismatch rows at typical would not see it.
     - moderate
     - Every steering switch is PMOS, because an off lv NMOS leaks nanoamps at 70 C. The units form an R-2R ladder of bias units, which gives exact binary weights. An off switch leaks 1.9 pA at fast on the schematic.
     - Project row dac_step, every corner (bench dac_steps, which also prints the leakage).
   * - 7
     - Logic power. The Liberty figures give about 45 nW for the trim logic with its clock running.
     - moderate
     - The power budget is about 0.64 uW in all, under 0.8 uW.
     - Row power (bench power, transistors and the RTL through d_cosim).
   * - 8
     - The comparator's input loop. With about 0.4 pF on isum, a 5 nA starved first stage and the 0.5 nA hold current of the hysteresis, the margin is 9 to 34 degrees, and compensating it slows a half-LSB decision to 13 cycles.
     - moderate
     - The first stage inside the loop is one gain device with a 0.18 pF dominant pole. The followers' currents are mirrored onto one cascoded decision node, and the gain sits there, after the loop. The hysteresis currents act on the mirror diodes, never on isum.
     - Row comparator_stability at 0.5 nA and 10 nA, every corner (bench comparator_loop); the trim at slow in bench startup.
   * - 9
     - CI time. About 400 ms of whole-slicer transient fits on 8 cores only with the logic as RTL.
     - moderate
     - Decks run the trim logic through d_cosim with kit buffer cells on transistors at the boundary.
     - CI wall time in the README.

Review of the first cut
-----------------------

A second review read the netlists, benches and failure notes of the first cut against the specification and the plan, and worked its cases by hand (findings 10 to 15; findings 13 and 14 were also simulated outside the project). Finding 16 came from reading the netlists at the same review. The figures below come from the clean-clone run named in the README, on the extracted conveyor and normalizer.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 10
     - The log device's drain hold loop had no stability row. With the tie closed at slow and 4 nA, vlog carries the tracker's 10 pF and the bypass capacitor passes little of the drain swing. Start-up through the follower XMS was shown only at 4 nA, its easy case.
     - serious
     - The conveyor brings the hold amplifier's input gate out as its own port (drain_sense), which the level above joins to the drain, so a bench can break the loop there. The loop keeps 57 degrees or more, the least at tt and 4 nA with the tie closed. A start-up bench powers the chain up with 600 nA already on.
     - Project rows hold_stability (4 and 200 nA, tie open and closed, every corner, bench hold_loop) and conveyor_startup (600 nA, every corner, I1 within 2% before the first trial of a trim enabled at 1 ms).
   * - 11
     - No deck started from the operating point. The logic's reset state kept the hysteresis on, Newton failed on the comparator's bistable loop, and the decks powered up from zero instead.
     - serious
     - The logic drives hyst_en, active high, with reset value 0, and turns the hysteresis on at the first clock edge after reset outside the search. Decode, offset, power and flatness now start from the operating point at the mean envelope, which gmin or source stepping finds at every corner and, with a starting guess for isum, vlog and vmean, in every mismatch sample of the offset run. normalizer_op and comparator_decision at slow, and the transfer sweep next to the comparator's trip, still need a 3 ms transient operating point.
     - Decks decode, offset, power and flatness; pending item comparator_dc_convergence for the decks that still fall back.
   * - 12
     - CI cost. The first cut spent about 12,000 core-seconds in ngspice, which on a 2-core machine would pass CI's 120 minutes.
     - serious
     - The clock enters the logic through its bridge alone. The flatness deck runs 600 nA as its fourth level. The offset deck runs the successive search itself from its control section, with the logic's bit timing and decision rule, so its 20 samples need no clock; decode and startup still trim through the logic.
     - CPU and wall time printed by .ci/run, recorded in the README.
   * - 13
     - The tracker's offset never reaches the trim, because the tie forces vmean to vlog during the search. At fast it is about 9 mV near 20 nA.
     - moderate
     - None asked. A decode with runs of eight ones and eight zeros at fast and 20 nA, run outside the project, made no error.
     - tracker_loop prints the offset; the model's 64-bit pattern at every corner (pending).
   * - 14
     - A trim started during a running pattern could leave vmean near the peak, because the tie lifts vlog quickly and the hold amplifier lowers it slowly.
     - moderate
     - None asked. A trim during a running pattern at 20 and 200 nA at tt, run outside the project, decoded every bit after the search.
     - The datasheet's trim condition (pending).
   * - 15
     - The power figure leaves out the trim logic, which d_cosim runs without supply current.
     - moderate
     - The flow's power at tt is to be added to the transistor figure.
     - Row power with the flow's report (pending).
   * - 16
     - The comparator's decision branch carried two cascodes (XM12 on vbpc and XM15 on vbn), against the specification's rule of one a branch.
     - serious
     - XM15 is gone. The NMOS copy XM16 drives the decision node directly, its resistance of 2 to 3 GOhm turns half an LSB into 0.1 to 0.2 V, and the starved inverters after it supply the gain. The NMOS copy under the old cascode had kept only 6 mV above 4 UT at slow. The trim DAC's dump and isum branches also had two, which finding 17 found.
     - Project rows decision_headroom at slow (173.5 mV, at least 100) and decision_time at every corner (2.04 cycles at most, against 4), bench comparator_decision; rows decode and offset.

Review of the drawn core
------------------------

A third review read the built slicer with both drawn blocks and ran decode and mismatch runs of the tracker outside the project (findings 17 to 21). A review of the plan for the second channel followed (findings 22 to 26). Findings 22, 25 and 26 belong to the second channel, which is not built yet, and are carried in signoff/pending until it is. Unless a row says otherwise the figures come from the clean-clone run named in the README, with the conveyor and the normalizer extracted and every other block on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 17
     - The trim DAC's dump and isum branches each carried a second cascode, the self-biased XM45 and XM54 under the leg cascodes on vbpc. No figure showed the DAC's headroom at slow.
     - serious
     - XM45 and XM54 are gone. The dump mirror is a pair of thick-oxide NMOS (2u/10u), whose diode sits within about 0.12 V of the isum rest voltage at every corner, so the copy works at nearly the diode's drain voltage without a cascode. The leg cascodes scale with the bit weight, so every leg's cascode source sits at the same voltage.
     - Project rows dac_headroom (146.6, 125.5 and 155.2 mV at tt, slow and fast, at least 100 mV) and dac_step (1.09, 1.08 and 1.13 LSB, at most 1.5 LSB), every corner, bench dac_steps.
   * - 18
     - The log device, its copy and the I2 transistor leave weak inversion at 200 nA, so the tracker averages a voltage that is no longer the logarithm and the centre of a balanced pattern moves by about -2.4% of IB against 20 nA. The flatness amplitude is blind to it.
     - moderate
     - The flatness deck prints the centre of the eye, half of ones plus zeros, at each level. Its shift stays inside 3% of IB, so the conveyor keeps its drawn log devices and no held source node is needed.
     - Project row threshold_shift, every corner (-1.95, -1.92 and -1.40% of IB at tt, slow and fast); 600 nA printed as the stretch row threshold_shift_600 (-3.07, -2.95 and -2.01%, missed at tt).
   * - 19
     - The trimmed offset was met with the tracker bypassed, because the tie holds vmean on vlog during the search and the offset deck. The follower's settled offset reached neither: +7 to +10 mV at fast, about -10% of IB, beyond the 5% hysteresis.
     - serious
     - The tracker is redrawn (finding 23). The offset deck now reads, after each sample's search, the threshold that a run meets with the tie open and the tracker settled on a DC envelope at 20 and 200 nA.
     - Project rows operating_offset over the 20 mismatch samples (-1.52% to +2.20% of IB) and operating_offset_corners at every corner (-0.46, +1.07 and -0.69% at tt, slow and fast), both within +/- 4% of IB; follower_headroom (22.3 mV at worst, fast and 4 nA); run_length from the model, 64 bits at every corner (64 bits at every corner and both levels); the planted fault tracker_short_mirror.
   * - 20
     - decision_headroom was judged at slow only, while the inverter after the decision node tripped at 0.19 V at fast and left the branch 70.9 mV.
     - serious
     - The inverter's NMOS switch is thick oxide (XM19, 2u/0.45u), whose threshold holds the trip at 0.37 V at fast, 0.48 V at tt and 0.57 V at slow, and whose gate draws no tunnelling current from dec. The row now runs at every corner.
     - Project rows decision_headroom (168.4, 145.5 and 155.9 mV at tt, slow and fast, at least 100 mV) and decision_time (1.40, 1.37 and 1.55 cycles, at most 4 cycles), every corner, bench comparator_decision.
   * - 21
     - .ci/run installed pytest with pip into the system Python, which Debian refuses, so CI stopped in 2 s where the system Python came first on the path.
     - moderate
     - .ci/run makes a virtual environment under build/, installs pytest there and puts it first on the path.
     - The clean-clone run with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME named in the README.
   * - 22
     - Second channel. A held source node for larger log devices would give channel B a holding loop of its own, whose mismatch against channel A's reaches the differential offset.
     - serious
     - Not needed here, because threshold_shift holds with the drawn log devices (finding 18). If a held source is ever used, it is a conveyor port that both instances share as one net.
     - threshold_shift; diff_offset with the second channel (pending).
   * - 23
     - The means first named for the follower's offset (smaller mirrors, thick-oxide mirrors at the old currents, a larger degenerated tail) do not reach its cause, the output stage at vmean near 45 mV, and long stacks cost CPU time in every whole-slicer deck.
     - serious
     - The OTA drives a node of its own, hold, with the 10 pF, and an lv NMOS source follower takes vmean from it, so the mirror's copy keeps 4 UT while vmean sits at 45 mV; one thick-oxide PMOS a side (20u/10u, 200 um2) with the wells at the tail, and thick-oxide NMOS mirror stacks of 800 um2 a side; a 13-unit tail. 36 devices, against 65 before. A switched two-unit tail charges the capacitor while the tie is closed; the error left when it stops and the tie opens is the pending row tie_release (failure note "Tracker: the capacitor is not charged when the tie opens after power-up").
     - Project rows operating_offset, operating_offset_corners and follower_headroom; tracker_stability, hold_stability and tracker_tau still hold.
   * - 24
     - CI cost. The new rows as first written would have added 3,000 to 4,500 core-seconds.
     - serious
     - The operating threshold comes from operating points after each sample's search in the offset deck, with no further transient. The run-length record runs in the model bench, after the fit it already makes.
     - CPU time printed by .ci/run (4391 core-seconds and 718 s of wall time in the clean-clone run on commit 24e4c15, against 5,000).
   * - 25
     - Second channel. Channel B idle with ienv_n open has an input pole of picoamps under its regulating loop.
     - moderate
     - Belongs to the second channel, not built yet.
     - Pending item of the second channel.
   * - 26
     - Second channel. A selector that followed test_tie would change the meaning of the offset measurement in differential mode.
     - moderate
     - Belongs to the second channel, not built yet: the selector will follow diff_en alone.
     - Pending item of the second channel.
   * - 27
     - Search with no envelope: I1 and I2 are leakage; its code leaves the offset far beyond 3% of IB.
     - serious
     - Circuit unchanged; the datasheet's trim sequence asks for a steady envelope.
     - Offset and start-up decks (20, 4 nA).
