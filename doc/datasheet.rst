Slicer datasheet
================

The slicer turns the envelope current of an on-off keyed wake-up receiver into a data bit at
2 kb/s, over 20 to 200 nA of envelope and without an AGC loop. The envelope passes through a
regulated-cascode conveyor into a log NMOS. A copy of that device gives I1, and a transistor
driven by a 2 ms low-pass of the log voltage gives I2, the geometric mean of the envelope. The
subthreshold Gilbert gain cell of Andreou and Boahen ("Translinear Circuits in Subthreshold
MOS", section 3.1.1) returns IB (I1 - I2)/(I1 + I2) with IB = 10 nA, so the current at the
comparator does not depend on the envelope level. A current comparator with 10% of IB of
hysteresis slices it at zero, and a 5-bit trim DAC at its input cancels the offset that a
successive search finds at start-up.

Pins
----

=========== =========== =================== ==============================================
Pin         Direction   Level               Function
=========== =========== =================== ==============================================
vdd, vss    supply      1.08 to 1.32 V      one supply for analog and logic
ienv        current in  4 to 200 nA         envelope, flowing into the pin (600 nA stretch)
ibias       current out 10 nA               master bias, drawn out of the pin
clk         digital in  32 kHz              trim clock
rst_n       digital in  active low, async   resets the trim logic to mid-scale
trim_en     digital in  rising edge         starts the offset search, on a steady envelope
                                            only (see Trim sequence)
test_tie    digital in  high                keeps the inputs tied, hysteresis on, outside
                                            the search (offset measurement)
data        digital out                     one when the envelope is above its mean
trim_done   digital out                     search finished, code held
=========== =========== =================== ==============================================

Operating conditions are 1.08 to 1.32 V and 0 to 70 C. The envelope source is expected to
look like 1 GOhm in parallel with 1 pF.

Specification rows
------------------

.. include:: datasheet_rows.rst

The rows that are printed but missed are stretch rows, except normalizer_error, which is open
(see Known limitations below).

The table comes from the clean-clone .ci/run of commit 24e4c15 (scripts/datasheet_rows.py).
The sections below that come from benches/datasheet (hysteresis, output conductance,
compliance, supply current, hot leakage, noise and recovery) were run with ``signoff sim
signoff/datasheet/datasheet.toml``, the runs that ``make datasheet`` makes, on commit 24e4c15.
Each section names its deck, and the blocks are simulated as in the rows unless it
says otherwise.

Trim sequence
-------------

After reset the logic holds the code at mid-scale and turns the hysteresis on at the first
clock edge. A rising edge on trim_en starts the search: two cycles synchronise the edge, the
tie switch closes and holds vmean on vlog for 24 cycles, then each of the five bits is tried
for six cycles with the hysteresis off, and one cycle finishes. The search takes 57 cycles,
against 64 allowed. The code holds after trim_done, which also restores the hysteresis and
opens the tie.

While the tie is closed, a second tail of two bias units joins the tracker's 0.46 nA, so that
its capacitor reaches its settled voltage within the tie's 24 cycles even from 0 V at
power-up. When the tie opens, vmean starts 10 to 13 mV below vlog at 4 nA (start-up deck,
schematic: -12.7 mV at tt, -10.8 mV at slow, -10.2 mV at fast) and returns with the
tracker's 2 ms time constant, because the mirror of the tracker gives back the charge that the
larger current put on its gates (row tie_release, open; see Known limitations). Decoding of
the 80% deep pattern has an eye of about +/- 38% of IB, about 27 mV of vmean at 20 nA, so
it is unaffected, but a shallow pattern decoded within the first few milliseconds after the
trim meets that threshold.

The search must run with a steady envelope within the pin's range (4 to 200 nA), after the
bias has started (0.11 ms worst) and after the conveyor has settled. A search with no envelope
ends on a wrong code and leaves the offset far outside the specification's 3% of IB: the log
device and its copies then carry only leakage, the conveyor cannot hold the log device's
drain, and I1 and I2 both sit near zero, so the offset that the search nulls is not the
offset at the operating levels. The offset deck searches at 20 nA and the start-up deck at
4 nA. With 600 nA present at power-up the conveyor settles in 1.60 ms at slow, so an enable at
1 ms puts the first trial after it. A new edge on trim_en restarts the search from mid-scale.

Comparator hysteresis
---------------------

The offset bench ramps its test current over 0.5 ms, and the decision delay widens the loop
there. Its width comes from two slower triangular ramps of +/- 25% of IB, 10 ms and
5 ms a side, with the inputs tied at 20 nA and the code at mid-scale. The delay widens the
loop in proportion to the slope, so the difference of the two widths bounds its share of the
slower one.

=========== ============= ============ ================ ==========================
Corner      Width, 10 ms  Width, 5 ms  Delay share      Midpoint (untrimmed)
=========== ============= ============ ================ ==========================
tt          9.61% of IB   9.99%        3.9%             +0.71%
slow        9.53%         9.89%        3.7%             +0.76%
fast        9.75%         10.07%       3.3%             +4.57%
=========== ============= ============ ================ ==========================

Source: deck benches/datasheet/hysteresis.sp by ``signoff sim signoff/datasheet/datasheet.toml
hysteresis``, commit 24e4c15, conveyor and normalizer extracted, other blocks schematic.

Threshold in operation
----------------------

The trim nulls the comparator and the normalizer with the tie closed. In a run of equal bits
the envelope is DC and the tie open, so the threshold that the run meets adds the tracker's
settled offset (vmean - vlog) to the trimmed one. The offset deck reads it after each search
from two operating points at 20 and 200 nA: -1.52% to +2.20% of IB over the 20 mismatch
samples at tt and -0.46%, +1.07% and -0.69% without mismatch at tt, slow and fast (rows
operating_offset and operating_offset_corners, clean-clone run of commit 24e4c15), inside the
+/- 5% hysteresis. The tracker's own vmean - vlog there is -0.20, -0.13 and -0.15 mV at 20 nA
and -0.30, -0.18 and -0.58 mV at 200 nA.

The log devices leave weak inversion above a few tens of nA, so on a balanced pattern I2 sits
above the geometric mean and the centre of the eye, half of ones plus zeros, moves with the
level: -1.95%, -1.92% and -1.40% of IB from 20 to 200 nA at tt, slow and fast, and -3.07%,
-2.95% and -2.01% at 600 nA (flatness deck, rows threshold_shift and threshold_shift_600). The
flatness deck starts each level from the operating point at the pattern's mean and runs 8 ms,
about four tracker time constants, so these figures hold the part of the shift that builds up
in that time; the plan's hand estimate for the settled shift at 200 nA is about -2.4% of IB.

kappa and eta
-------------

The model bench takes both from single-device sweeps at the drawn sizes, in saturation at
20 nA. kappa is (UT/ID) dID/dVG and eta is -(UT/ID) dID/dVS at fixed gate and bulk.

=============================== ============== ============== ==============
Devices                         tt             slow           fast
=============================== ============== ============== ==============
log device, I1 copy, I2 (NMOS)  0.741 / 0.861  0.736 / 0.853  0.743 / 0.870
normalizer input diodes (PMOS)  0.806 / 0.962  0.812 / 0.963  0.796 / 0.963
normalizer output pair (PMOS)   0.811 / 0.984  0.822 / 0.988  0.780 / 0.965
=============================== ============== ============== ==============

Source: the model command bench (scripts/model_bench.py) in the clean-clone .ci/run of commit
24e4c15, at each corner. The NMOS devices leave weak inversion above a few tens of nA at their drawn size
(kappa falls from 0.80 at 4 nA to about 0.45 at 200 nA), so the model uses an EKV law for
the log conversion.

Channel lengths and output conductance
--------------------------------------

Each group below shows the drain current, the output conductance and the Early voltage (ID
over output conductance) at the 20 nA operating point (hysteresis off, tie open), from
benches/datasheet/devices.sp on the schematic of every block, commit 24e4c15, one run a corner
(``signoff sim signoff/datasheet/datasheet.toml devices --corner C --schematic``). A stack is
judged at its top unit, whose own gds is divided by its gain over the unit below, so a long
stack reads high. The lengths were chosen against the Early voltage where the drain voltage of
the device moves with the signal or differs from that of its match.

============================= ========================= ========= ========== ========== ======= =======
Group                         Size                      ID tt     gout tt    gout fast  VA tt   VA fast
============================= ========================= ========= ========== ========== ======= =======
log device                    2u/10u, two in series     19.5 nA   6.0 nS     5.5 nS     3.2 V   3.6 V
I1 copy, I2 transistor        2u/10u, two in series     22.6 nA   2.7 nS     2.1 nS     8.3 V   10.6 V
input cascode                 20u/1u                    19.5 nA   0.59 nS    0.89 nS    33 V    22 V
normalizer input diode        4u/1u, 4 fingers          22.6 nA   0.98 nS    4.1 nS     23 V    5.8 V
normalizer output pair        360u/1u, 32 fingers       5.4 nA    0.26 nS    2.4 nS     21 V    2.1 V
normalizer tail               1u/10u                    10.8 nA   0.62 nS    0.44 nS    17 V    25 V
normalizer output mirror      1u/10u, four in series    5.7 nA    1.2 nS     1.8 nS     4.6 V   3.8 V
tracker input pair, hv        20u/10u                   0.23 nA   1.6 pS     3.4 pS     143 V   82 V
tracker mirror copy, hv       40u/10u, two in series    0.23 nA   0.84 pS    1.8 pS     274 V   155 V
tracker tail                  0.5u/10u, 13 in series    0.46 nA   1.2 pS     1.9 pS     374 V   268 V
tracker output follower       0.5u/10u, four in series  2.6 nA    290 pS     237 pS     9.1 V   11 V
comparator first stage load   1u/10u, two in series     5.4 nA    29 pS      16 pS      190 V   338 V
bias master unit              1u/10u                    10.8 nA   0.45 nS    0.43 nS    24 V    26 V
trim DAC leg under cascode    1u/10u and 0.15u/10u      0.07 nA   1.4 fS     3.7 fS     51 kV   20 kV
trim DAC dump copy, hv        2u/10u                    1.6 nA    17 pS      18 pS      95 V    94 V
============================= ========================= ========= ========== ========== ======= =======

The tracker's pair and mirror are thick oxide at L = 10 um, the mirror two units in series, where the Early voltage stays above 80 V at fast; the copy's drain (hold) and the diode's differ by up to about 0.2 V, which moves the copy by about 0.13% at fast, a few hundredths of a millivolt at the input. The tracker's tail has 13 units because its current sets the time constant, and its Early voltage makes the tail current independent of vlog. The trim DAC's dump copy has its drain on isum, within about 0.12 V of its diode, so 95 V leaves it 0.13% of the dump current, about 2 pA. The output pair and the input diodes are short (1 um) for bandwidth, so their output
conductance is high, but their drains sit at fixed voltages (the diode's own gate and the
comparator's held input) and the error stays common to both sides. The copies of the log
device have 20 um, because their drains sit about 0.4 V above the log device's. The copy error
that remains (16 to 19%, from the conveyor's own configuration) is common to I1 and I2, whose
drains sit at the same voltage, so it cancels in the normalizer.

Input compliance
----------------

The ienv pin voltage, read at the end of 2 ms steps of the envelope in a transient from the
operating point at 200 nA (benches/datasheet/blocks.sp, commit 24e4c15, conveyor extracted):

====== ======== ======== ======== ======== ========
Corner 4 nA     20 nA    63 nA    200 nA   600 nA
====== ======== ======== ======== ======== ========
tt     541.2 mV 541.5 mV 541.7 mV 541.9 mV 542.8 mV
slow   576.8 mV 577.0 mV 577.2 mV 577.3 mV 577.9 mV
fast   477.6 mV 478.5 mV 479.1 mV 480.1 mV 483.2 mV
====== ======== ======== ======== ======== ========

Note that a DC sweep straight to 600 nA finds a second solution at tt with the log drain near
vdd and the pin at 984 mV. The transient from a lower level never reaches it, and the
conveyor_startup row shows that a supply ramp with 600 nA present does not either.

Supply current by block
-----------------------

With a 200 nA DC envelope, hysteresis off, 1.9 ms into a transient from the operating point
(benches/datasheet/blocks.sp, commit 24e4c15). The tracker's 2.5 nA follower sink is most of
its share.
I1 and I2 flow from vdd through the normalizer's input diodes into the conveyor's copies, so
they are counted under the normalizer.

============ ========= ========= =========
Block        tt        slow      fast
============ ========= ========= =========
bias         34.7 nA   33.3 nA   36.2 nA
conveyor     3.0 nA    2.5 nA    4.2 nA
tracker      3.2 nA    3.0 nA    3.5 nA
normalizer   452.0 nA  446.4 nA  454.9 nA
comparator   22.2 nA   11.7 nA   39.1 nA
trim DAC     3.7 nA    3.3 nA    22.2 nA
total        518.8 nA  500.2 nA  567.3 nA
============ ========= ========= =========

The trim logic's routed gates draw 0.088 uW at tt with the 32 kHz clock running, from OpenSTA
on the typical Liberty (flow/run.sh).

Hot leakage
-----------

At ff and 70 C with no envelope, the I1 copy still carries 1.90 nA and the I2 transistor
2.06 nA, with vlog at 15 mV. At 4 nA the copy gives 4.24 nA and the I2 transistor 4.28 nA. The
tie switch leaks 0.04 pA when off, and the tracker sits 0.38 mV above vlog at 4 nA. The trim
DAC's off switches are printed by the dac_steps bench at every corner. Source:
benches/datasheet/leakage.sp on the schematic, commit 24e4c15, at fast. The same deck at tt
did not converge at its first operating point (no envelope: gmin and source stepping and the
transient operating point failed), so no tt figures are given here; with the former tracker it
gave 0.10 nA and 0.16 nA for the copy and the I2 transistor at tt.

Noise
-----

ngspice's devices make no noise in transient, so this is an estimate from .noise at the 20 nA
operating point. The normalizer's output current, referred back to ienv, has 0.62 pA/sqrt(Hz)
at 1 kHz and 77 pA rms from 100 Hz to 20 kHz at tt. The comparator's own noise is not in it.
Source: benches/datasheet/noise.sp, commit 24e4c15.

Recovery after a 20 dB step
---------------------------

The pattern 0xF2C8 runs three times at 80% depth after the trim, and the envelope steps by
20 dB at the start of the second repetition (benches/datasheet/recovery.sp, tt, whole slicer
with the trim logic, commit 24e4c15).

=================== ===================== ================================
Step                Errors after the step Last wrong bit after the step
=================== ===================== ================================
20 nA to 200 nA     2                     bit 6
200 nA to 20 nA     4                     bit 4
=================== ===================== ================================

The tracker must bring I2 within the on/off ratio of the new level, so decoding returns
within six bits (3 ms) in either direction.

Longest run of equal bits
-------------------------

During a long run of equal bits the tracker follows vlog toward the present level, so the
input of the comparator shrinks toward the threshold that a run meets: the trimmed offset plus
the tracker's settled offset (rows operating_offset and operating_offset_corners, within
+/- 4% of IB against the +/- 5% hysteresis). The transistor decks are too slow for long
records, so the model bench runs one after its fit (row run_length): after the trim search,
each level gets 16 alternating bits, then for every N from 1 to 64 a run of N ones, 16
alternating bits, N zeros and 16 alternating bits (model/record_tb.sv), with the parameters
fitted at that corner from the same netlists as the rows.

====== ================ ================= ==========================================
Corner 20 nA            200 nA            Comparator margin at the end of 64 bits
====== ================ ================= ==========================================
tt     64 (none failed) 64 (none failed)  +0.38 nA at 20 nA, +0.38 nA at 200 nA
slow   64 (none failed) 64 (none failed)  +0.46 nA, +0.46 nA
fast   64 (none failed) 64 (none failed)  +0.42 nA, +0.45 nA
====== ================ ================= ==========================================

Source: the model bench (figures longest_run_20n, longest_run_200n and run_hold_margin_*) in
the clean-clone .ci/run of commit 24e4c15. isum
settles inside the hysteresis at every corner and the data holds for as long as the record
runs. With the former tracker the run at fast and 20 nA lost its 13th bit, because that
tracker sat 7.1 mV above vlog (failure note "Tracker: the output stage sets the offset when
fast"). The limit comes from the model; on transistors the operating-threshold rows show the
same margin.

Curves
------

.. image:: datasheet_transfer.png

The normalized transfer at tt with the trim DAC at mid-scale, from the transfer bench
(transistors), the model bench's run of the model over the same sweep, and the ideal
equation. The offset at zero is the untrimmed offset of the normalizer and the comparator.

.. image:: datasheet_amplitude.png

The normalized amplitude of the 16-bit pattern at 80% depth against the envelope's on-level,
from the flatness bench at each corner (transistors).

.. image:: datasheet_pattern.png

The 64-bit pattern 0xF2C8A5A500FF0D37 through the model at tt after its trim search, at 20 and
200 nA, with isum and data sampled at mid-bit.

scripts/plot_datasheet.py generated all three from the output (build/signoff/slicer) of the
clean-clone .ci/run of commit 24e4c15.

Drawn blocks and well ties
--------------------------

The conveyor covers 8954 um2 and the normalizer 2914 um2 (signoff's area figures in the
clean-clone .ci/run of commit 24e4c15, with 357 fF and 210 fF of extracted wiring). The other
blocks are not drawn yet. Every PMOS pair has its well tied as below in the schematics. In the
conveyor's and normalizer's layouts each pair sits in its own n-well, and both layouts pass
LVS against their schematics in every CI run.

================ ================================= ================= =========================
Block            Pair                              Well              Why
================ ================================= ================= =========================
normalizer       input diodes Q1, Q2               vdd (source)      no body effect
normalizer       output pair Q3, Q4                tail              translinear loop sees
                                                                     one kappa, no body effect
conveyor         regulation amplifier XPX, XPR     reg_tail          common source
conveyor         hold amplifier XQA, XQB           hold_tail         common source
conveyor         reference diodes XPD              input_ref         top source of the stack
conveyor         hold output mirror XQP, XQO       vdd (source)
conveyor         input cascode XMC (single)        vdd               no well leakage at ienv
tracker          input pair XPA, XPB (thick oxide) tail              common source
tracker          boost tail XPK, switch XPS        vdd
comparator       followers XM6, XM9                own source        replica matches follower
comparator       NMOS follower copy XM10, XM11     vdd (source)
bias, trim DAC   unit stacks and cascodes          vdd
================ ================================= ================= =========================

Known limitations
-----------------

- The normalizer alone misses its own equation (row normalizer_error, 5% of IB) on its
  extracted layout, by moderate inversion of its input diodes at 200 nA and by leakage and gate
  tunnelling into its output pair at fast. Three attempts are recorded in the failure note
  "Normalizer: 5% against its own equation missed at 200 nA and at fast". The only one that
  meets the row does so on the schematic and loses the chain's DC operating point, so the
  normalizer stays as drawn and the row stays open. In the chain the trim takes out the offset
  part of the error, and flatness and decoding hold at every corner.
- The I1 copy runs 16 to 19% above the envelope (stretch row copy_error). The error is common
  to I1 and I2 and cancels in the normalizer.
- Flatness from 20 to 600 nA (stretch) is missed at fast, and the transfer against the ideal
  equation (stretch) is missed at every corner, over a sweep wider than the pattern's span.
- With the hysteresis off, ngspice finds no DC operating point at slow in the normalizer_op
  and comparator_decision decks and at one or two points of the transfer sweep next to the
  comparator's trip; those decks start from a 3 ms transient operating point. The whole-slicer
  decks at full supply hold the comparator's decision node for their operating point, because
  on a DC envelope that point sits at the comparator's trip (failure note "Whole slicer: the
  operating point sits at the comparator's trip"), and the offset deck reruns its search with
  another integration method where the solver stalls.
- When the tie opens after the trim search, vmean starts 10 to 13 mV below vlog and returns
  with the tracker's 2 ms time constant (row tie_release, open, failure note "Tracker: the
  capacitor is not charged when the tie opens after power-up").
- The planted fault conveyor_small_bypass is no longer caught: the diode-loop capacitor that it
  halves was sized for the tracker's 10 pF on vlog during the tie, which the present tracker no
  longer puts there. It stays in the faults check as a listed miss.
