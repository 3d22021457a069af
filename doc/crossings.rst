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

The run is ``make crossings`` (configurations in signoff/crossings), made once outside CI on commit 985f061 on 2026-12-22. The conveyor and the normalizer are the extracted layouts; every other block is the schematic. Its logs land in build/crossings and are not kept.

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
     - 0.115
     - 0.098
     - 0.117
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
     - 197.6
     - 180.7
     - 196.6
   * - conveyor
     - conveyor_stability at 4 nA, deg (conveyor_loop)
     - at least 45
     - 62.9
     - 70.3
     - 60.2
     - 72.0
   * - conveyor
     - hold_stability, worst of four, deg (hold_loop)
     - at least 45
     - 58.6
     - 71.3
     - 57.8
     - 72.1
   * - conveyor
     - conveyor_startup at 600 nA, ms
     - at most 1.8
     - 1.61
     - 0.85
     - 1.35
     - 1.03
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
     - 89.1
     - 93.2
     - 88.9
     - 93.5
   * - tracker
     - time constant, ms (tracker_loop)
     - (1.5 to 2.5, plan)
     - 2.17
     - 2.31
     - 1.78
     - 2.76
   * - normalizer
     - tail_margin, mV (normalizer_op)
     - (at least 100, slow)
     - 117.2
     - 153.7
     - 117.2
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
     - 74.7
     - 85.8
     - 72.4
     - 87.8
   * - comparator
     - decision_headroom, mV (comparator_decision)
     - (at least 100, slow)
     - 173.5
     - 70.0
     - 173.5
     - 70.7
   * - comparator
     - decision_time, cycles (comparator_decision)
     - at most 4
     - 1.71
     - 1.58
     - 1.72
     - 1.85
   * - trim DAC
     - dac_step, LSB (dac_steps)
     - at most 1.5
     - 1.085
     - 1.118
     - 1.084
     - 1.148
   * - trim DAC
     - off-switch leakage, pA (dac_steps)
     - (10, plan)
     - 0.02
     - 1.2
     - 0.02
     - 1.9

What the crossings show
-----------------------

- No block stops working at a crossing, and every binding row that holds at the corners holds at the crossings too.
- The DC figures at ss_bcs equal those at slow, because the passives enter only through capacitance and the MIM capacitors. The loops at ss_bcs lose up to 2.7 degrees against slow, where the smaller capacitors move their crossovers up.
- The normalizer's error against its own equation misses at every crossing, as it does at the corners (signoff/pending). Its worst case, 14.0% of IB, is ff_low: the leakage of the fast, hot corner with less headroom for the output pair.
- At ff_wcs the tracker's time constant is 2.76 ms, outside the plan's window of 1.5 to 2.5 ms. The larger capacitor at wcs and the smaller tail current of the hot corner add up there. No row holds the time constant, and the tracker's loop margin stands at 93.5 degrees. The decode rows cover the pattern at the fast corner, and the model's pattern row is to carry the time constant of each corner.
- The decision branch keeps 70 mV over 4 UT at the two fast crossings, so every device of the branch stays saturated, with less room than the 100 mV that the headroom row asks at slow, where the rule of one cascode a branch binds.
