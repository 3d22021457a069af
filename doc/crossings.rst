Crossings
=========

The corners of the configuration pair the slow process with low supply, cold and high-resistance passives, and the fast process with high supply, heat and low-resistance passives. Before the corners count as closed, each block's shortest benches were run once at the crossings that the specification's ranges also allow:

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - slow
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ff_low
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs

The run is ``make crossings`` (configurations in signoff/crossings), made once outside CI on commit 840131a on 2026-12-23. The conveyor and the normalizer are the extracted layouts; every other block is the schematic. Its logs land in build/crossings and are not kept.

Results
-------

Each figure is the row's worst case over the bench's levels, with the row's bound. A bound in parentheses belongs to a row that is not judged at that corner, or to a stretch row.

.. list-table::
   :header-rows: 1
   :widths: 12 22 16 10 10 10 10

   * - Block
     - Figure (bench)
     - Bound
     - slow
     - ff_low
     - ss_bcs
     - ff_wcs
   * - bias
     - bias_startup, ms (startup)
     - at most 1
     - 0.098
     - 0.117
     - 0.098
     - 0.115
   * - bias, logic
     - trim_cycles (startup)
     - at most 64
     - 57.0
     - 57.0
     - 57.0
     - 56.0
   * - conveyor
     - vlog_floor, mV (conveyor_op)
     - at least 150
     - 180.7
     - 197.7
     - 180.7
     - 196.7
   * - conveyor
     - conveyor_stability at 4 nA, deg (conveyor_loop)
     - at least 45
     - 62.8
     - 70.2
     - 60.1
     - 72.0
   * - conveyor
     - hold_stability, worst of four, deg (hold_loop)
     - at least 45
     - 81.0
     - 85.0
     - 80.0
     - 85.5
   * - conveyor
     - conveyor_startup at 600 nA, ms
     - at most 1.8
     - 1.60
     - 0.90
     - 1.33
     - 1.08
   * - conveyor
     - input_node, mV (conveyor_copy)
     - at most 650
     - 577
     - 478
     - 577
     - 481
   * - conveyor
     - copy_error, % (conveyor_copy)
     - (5, stretch)
     - 16.1
     - 14.8
     - 16.1
     - 18.6
   * - tracker
     - tracker_stability, deg (tracker_loop)
     - at least 45
     - 86.1
     - 85.3
     - 85.3
     - 86.2
   * - tracker
     - time constant at 20 nA, ms (tracker_loop)
     - (1.5 to 2.5, plan)
     - 2.17
     - 1.85
     - 1.79
     - 2.20
   * - normalizer
     - tail_margin, mV (normalizer_op)
     - (at least 100, slow)
     - 117.1
     - 153.7
     - 117.1
     - 156.1
   * - normalizer
     - normalizer_error, % of IB (normalizer_point)
     - at most 5
     - 7.6
     - 14.0
     - 7.6
     - 11.8
   * - comparator
     - comparator_stability at 0.5 nA, deg (comparator_loop)
     - at least 45
     - 74.6
     - 81.8
     - 72.4
     - no figure
   * - comparator
     - decision_headroom, mV (comparator_decision)
     - at least 100
     - 145.5
     - 149.7
     - 145.5
     - 155.9
   * - comparator
     - decision_time, cycles (comparator_decision)
     - at most 4
     - 1.37
     - 1.07
     - 1.36
     - 1.60
   * - trim DAC
     - dac_step, LSB (dac_steps)
     - at most 1.5
     - 1.078
     - 1.105
     - 1.078
     - 1.134
   * - trim DAC
     - off-switch leakage, pA (dac_steps)
     - (10, plan)
     - 0.01
     - 0.86
     - 0.01
     - 1.3
   * - trim DAC
     - dac_headroom, mV (dac_steps)
     - at least 100
     - 125.5
     - 147.5
     - 125.5
     - 155.2
   * - tracker
     - follower_headroom, worst of 4 and 20 nA, mV (tracker_loop)
     - at least 0
     - 137.3
     - 22.1
     - 137.3
     - 22.3
   * - tracker
     - tie_release, mV (startup)
     - +/- 2 (pending)
     - -10.8
     - -10.2
     - -13.0
     - -8.3

What the crossings show
-----------------------

- No block stops working at a crossing, and every binding row that holds at the corners holds at the crossings too, except that comparator_stability at ff_wcs and 0.5 nA gave no figure (below). tie_release, which is missed at the corners and stands in signoff/pending, is missed at every crossing as well, by -8.3 to -13.0 mV.
- The DC figures at ss_bcs equal those at slow, because the passives enter only through capacitance and the MIM capacitors. The loops at ss_bcs lose up to 2.7 degrees against slow, where the smaller capacitors move their crossovers up.
- The normalizer's error against its own equation misses at every crossing, as it does at the corners (signoff/pending). Its worst case, 14.0% of IB, is ff_low: the leakage of the fast, hot corner with less headroom for the output pair.
- The tracker's time constant at 20 nA stays inside the plan's 1.5 to 2.5 ms at every crossing (1.79 to 2.20 ms). At 4 nA it reaches 2.94 ms at ff_wcs, where the larger capacitor at wcs and the hot corner's smaller tail current add up; the tracker_tau row is judged at 20 nA.
- At ff_wcs the comparator loop bench at 0.5 nA of hold current gave no figure: its operating point failed with every method, the 3 ms transient operating point included (the same deck converged there on commit 985f061, before the comparator's first inverter got its thick-oxide switch and its hysteresis steering switches were shrunk). At 10 nA it has 99.0 degrees there, and at the fast corner that CI runs the 0.5 nA case converges with 86.9 degrees. The crossing is not judged in CI, and this stays a gap of the crossing run.
- The follower keeps its 4 UT with 22.1 mV to spare at ff_low and 4 nA, the least room at any crossing.
- The decision branch keeps at least 145 mV over 4 UT at every crossing, since the inverter's switch after the decision node is thick oxide.
