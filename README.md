# cratio-normalizer

Baseband data slicer for an on-off keyed wake-up receiver, in IHP SG13G2. It decodes 2 kb/s over a 20 dB range of envelope current (20 to 200 nA) without an AGC loop, from a 1.08 to 1.32 V supply at 0 to 70 C, and draws under 0.8 uW. The envelope is normalized against its own geometric mean by the subthreshold Gilbert gain cell of Andreou and Boahen ("Translinear Circuits in Subthreshold MOS", section 3.1.1), so the slicing threshold does not depend on amplitude.

```
             vdd                                   ibias (10 nA drawn out)
              |                                         |
  ienv --> [ conveyor ]---vlog--------+          [ bias tree ]---> every block
              |   i1   i2 <--vmean-+  |
              v   v                |  v
         [ normalizer ]         [ tracker ]   OTA on 10 pF, source follower, tie switch
              | IB (I1 - I2)/(I1 + I2)  ^ tie
              v                         |
            isum <-- [ trim DAC ] <-----+---- code -- [ trim logic ] <-- clk rst_n trim_en test_tie
              |                         |                  ^
         [ comparator ] -- hyst_en -----+                  |
              +--------------------------- data -----------+--> data, trim_done
```

The conveyor holds the input node still and passes the envelope into a log device whose gate voltage (vlog) is the logarithm of the current. A matched copy gives I1, and a third matched transistor driven by the tracker's low-passed vlog gives I2, the geometric mean. The normalizer returns IB (I1 - I2)/(I1 + I2) with IB = 10 nA into the low-impedance input of a current comparator with +/- 5% of IB of hysteresis. At start-up a 5-bit successive search ties I1 to I2 and trims the comparator offset with a signed current DAC of +/- 20% of IB.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ienv | current in | envelope, 20 to 200 nA on-level, flowing into the pin |
| ibias | current out | 10 nA master bias, drawn out of the pin |
| clk | in | 32 kHz trim clock |
| rst_n | in | asynchronous reset, active low, code to mid-scale |
| trim_en | in | a rising edge starts the offset search |
| test_tie | in | high: inputs tied with hysteresis on, for offset measurement; the trim search then skips its 24-cycle settling wait |
| data | out | sliced data, 1 when the envelope is above its mean |
| trim_done | out | search finished, code held |

## Results

All figures below come from the clean-clone run of `.ci/run` on 2026-12-22 on commit 3721aa4, with the kit's corner models: tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs). The conveyor and the normalizer are simulated from their extracted layouts (capacitance only) and every other block from its schematic, in every deck that contains them. The model rows compare the real-number model, whose parameters come from block sweeps at the same corner, with those netlists. The logic and flow rows come from Icarus and from the OpenROAD flow of the trim logic. Rows that are missed or not yet built are listed in signoff/pending.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| decode_typical, bit errors at 20 and 200 nA | 0 | 0 and 0 | | | drawn blocks extracted | met |
| decode_corners, bit errors at 20 and 200 nA | 0 | 0 and 0 | 0 and 0 | 0 and 0 | drawn blocks extracted | met |
| flatness, 20 to 200 nA | 1.5 dB | 0.32 dB | 0.35 dB | 0.91 dB | drawn blocks extracted | met |
| flatness_600 (stretch), 20 to 600 nA | 1.5 dB | 1.24 dB | 1.35 dB | 1.89 dB | drawn blocks extracted | printed, missed at fast |
| bandwidth at 20 nA | 20 kHz min | | 61.4 kHz | | drawn blocks extracted | met |
| offset_trimmed, 20 mismatch samples | +/- 3% of IB | -1.12% to +0.73% | | | drawn blocks extracted | met |
| offset_untrimmed (stretch), 20 samples | +/- 20% of IB | -5.97% to +6.91% | | | drawn blocks extracted | printed |
| trim_cycles | 64 | 57.0 | 57.0 | 56.0 | drawn blocks extracted | met |
| bias_startup | 1.0 ms | 0.10 ms | 0.10 ms | 0.11 ms | drawn blocks extracted | met |
| power at 200 nA | 0.8 uW | 0.62 uW | | | drawn blocks extracted | met |
| conveyor_stability at 4 and 200 nA | 45 deg min | 62.9, 76.0 | 62.9, 73.9 | 69.4, 84.5 | conveyor extracted | met |
| tracker_stability | 45 deg min | 89.2 | 89.1 | 93.4 | drawn blocks extracted | met |
| comparator_stability at 0.5 and 10 nA | 45 deg min | 77.8, 83.3 | 74.7, 82.9 | 86.6, 98.0 | normalizer extracted | met |
| vlog_floor, log device drain at 4 nA (own row) | 150 mV min | 196 mV | 181 mV | 197 mV | drawn blocks extracted | met |
| hold_stability, worst of 4 and 200 nA, tie open and closed (own row) | 45 deg min | 57.1 | 58.5 | 71.8 | drawn blocks extracted | met |
| conveyor_startup at 600 nA (own row) | 1.8 ms | 1.24 ms | 1.60 ms | 0.76 ms | drawn blocks extracted | met |
| tail_margin at 0.8 IB (own row) | 100 mV min | | 117.2 mV | | normalizer extracted | met |
| decision_headroom (own row) | 100 mV min | | 173.5 mV | | normalizer extracted | met |
| decision_time at half an LSB (own row) | 4 cycles | 2.04 | 1.71 | 1.66 | normalizer extracted | met |
| dac_step, largest step (own row) | 1.5 LSB | 1.10 | 1.08 | 1.15 | normalizer extracted | met |
| transfer_error (own stretch row), against IB (I1 - I2)/(I1 + I2) | 5% of IB | 11.6% | 13.9% | 14.5% | normalizer extracted | printed, missed |
| model_agreement, model against transistors on the normalized transfer | 5% of full scale | 1.75% | | | model and drawn blocks extracted | met |
| model_pattern (stretch), bit errors of the 64-bit pattern at 20 and 200 nA | 0 | 0 | 0 | 0 | model | printed, met |
| logic_bench, failed checks of the trim testbench around the model | 0 | 0 | | | RTL and model, Icarus | met |
| logic_reset, outputs unknown after reset | 0 | 0 | | | RTL, Icarus | met |
| flow_routing, router violations | 0 | 0 | | | routed trim logic | met |
| flow setup and hold slack, slow Liberty, 5% derate | 0 ns min | | 31248 ns, 0.276 ns | | routed trim logic | met |
| flow setup and hold slack, fast Liberty, 5% derate | 0 ns min | | | 31249 ns, 0.117 ns | routed trim logic | met |
| tracker_tau (own row), tracker time constant fitted by the model bench | 1.5 to 2.5 ms | 2.05 ms | 2.17 ms | 2.27 ms | drawn blocks extracted, fitted | met |
| logic_power (own row), routed gates at typical with the clock running | 0.8 uW | 0.088 uW | | | routed trim logic, OpenSTA | met |
| goal: power plus logic_power | 0.8 uW | 0.71 uW | | | | met |

The drawn blocks have configurations of their own, each judged on its extracted layout alone, with zero DRC errors and an LVS match in the same run:

| Block | Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| conveyor | input_node, input voltage at 4 and 200 nA | 650 mV | 542 mV | 577 mV | 481 mV | met |
| conveyor | copy_error (stretch), I1 against the current into ienv | 5% | 16.3% | 16.1% | 18.6% | printed, missed |
| normalizer | normalizer_error, against IB (I1 - I2)/(I1 + I2) at I1/I2 = 2.24 and 0.45 | 5% of IB | 6.6% | 7.6% | 11.8% | missed, out of reach after three recorded attempts, pending |
| normalizer | normalizer_spread (stretch), 200 against 20 nA | 1.2 dB | 1.22 dB | 1.31 dB | 1.47 dB | printed, missed |

The conveyor covers 8954 um2 with 357 fF of extracted wiring, and the normalizer 2914 um2 with 210 fF; doc/conveyor_layout.png and doc/normalizer_layout.png show them (made by layout/snapshot.py from the built GDS). The copy error is common to I1 and the I2 transistor, whose drains sit at the same voltage, so it cancels in the normalizer (failure note "Conveyor: the I1 copy runs 11 to 19% high"). The normalizer alone misses its own equation at 200 nA through moderate inversion of its input diodes and at fast through leakage into its output pair. Three attempts are recorded in the failure note "Normalizer: 5% against its own equation missed at 200 nA and at fast", and the only one that meets the row, on the schematic, loses the chain's operating point, so the row stays out of reach and pending with the figures above; in the chain the source loss at 20 nA works against the first, and the trim takes out the offset part of the second, which is why flatness and decoding hold.

The log device's gate (vlog) itself sits at 120 mV (tt), 179 mV (slow) and 45 mV (fast) at 4 nA, because the kit's lv NMOS threshold is that low when fast and hot; the design holds the device's drain instead, which is what keeps it saturated (design review, finding 4). The transfer bench sweeps I1 from a tenth to ten times I2 at 20, 63 and 200 nA with the trim DAC at mid-scale, so its error includes the untrimmed offset of the normalizer and the comparator, and its worst points lie outside the span of the pattern.

How the benches run: decode, offset, power, flatness and bandwidth start from ngspice's operating point at the mean envelope. On a DC envelope the tracker balances I1 and I2, so that operating point puts the comparator at its trip, where Newton, gmin and source stepping fail; these decks inject 1 uA into the comparator's decision node for the operating point and the first microsecond (Istart), which holds data low, and the transient releases it (failure note "Whole slicer: the operating point sits at the comparator's trip"). The logic resets hyst_en to 0, which is also what its bridges give at the operating point, and the hysteresis comes on at the first clock edge after reset. Only startup and conveyor_startup ramp the supply from zero, because start-up is what they show. normalizer_op, comparator_decision at slow and one or two points of the transfer sweep next to the comparator's trip fall back to a transient operating point, which runs 3 ms there. The clock enters the trim logic through its bridge alone and runs only where the logic acts: in decode from about one cycle before the enable to just after the search, in startup from three cycles before the enable, and in power from one cycle before the enable through the averaging window. The trim logic runs as RTL in Icarus through ngspice's d_cosim, with kit sg13g2_buf_1 cells on transistors at its other boundary pins. The offset deck does not run the logic: its control section makes the same successive search (six clock cycles a bit, the same decision rule) by altering the code sources while the transient is stopped, because the clocked logic cost about a minute a sample; decode and startup trim through the logic. After each search it reads the threshold that a run meets from two operating points with the tie open. All decks use reltol=1e-4, abstol=1e-15 and chgtol=1e-16, which suit currents of tens of picoamps, and Gear integration, except the offset and flatness decks, which use trapezoidal integration with trtol=1 because Gear stalled there after a resume and at a comparator edge at slow, and the model bench's tracker deck, which reads only voltages and runs at abstol=1e-14.

Each block's shortest benches were also run once outside CI at the crossings of the specification's ranges (doc/crossings.rst).

Planted faults, each a patch in tests/faults that signoff applies to a copy of the project, must each fail their check: conveyor_small_bypass (hold_stability), trim_wrong_sign (logic_bench), tracker_short_tail (tracker_tau, the tracker's tail stack shortened so that its time constant halves) and, in the normalizer's own configuration, a crossed output pair that LVS must catch. All four were caught in the clean-clone runs on commits 3721aa4, 7c52b81 and 209861a.

The datasheet (doc/datasheet.rst) gives every row at each corner in a table that scripts/datasheet_rows.py generates from a whole run, with the measurements beside the rows and the curves that scripts/plot_datasheet.py draws.

## Running it

    make layout     # the drawn blocks' GDS in build/layout, from their KLayout scripts
    make sim        # decode bench at typical, prints bit_errors at 20 and 200 nA
    make test       # pytest, then signoff run on every configuration in signoff/, then signoff/pending
    make crossings  # each block's shortest benches at the crossings, outside CI, logs in build/crossings
    make datasheet  # the datasheet's measurements beside the rows, outside CI, logs in build/datasheet
    make datasheet-doc  # the datasheet's row table and curves, from the last make signoff in build/signoff

The project needs the `signoff` command, which judges every figure against the locked limits in signoff/slicer.limits.toml and the drawn blocks in their own configurations (signoff/conveyor.toml, signoff/normalizer.toml). Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints. It also needs ngspice with d_cosim, Icarus Verilog, Yosys with read_slang, KLayout, OpenROAD and OpenSTA with the OpenROAD flow scripts under FLOW_HOME, and the IHP SG13G2 PDK under PDK_ROOT. CI runs `.ci/run`, which installs pytest, builds the RTL, the synthesis check and the layouts, and calls `make test`.

CI time: 573 s of wall time and 3375 s of CPU time (user plus system of every child process) on 8 cores, printed by `.ci/run` in a clean clone with an empty HOME on 2026-12-22 on commit 209861a, whose figures equal those of the run on commit 3721aa4 that the tables give; it ended with signoff/slicer.toml and signoff/conveyor.toml at SIGNOFF PASS, signoff/normalizer.toml at SIGNOFF OPEN (normalizer_error, listed in signoff/pending) and exit status 0. CPU time varies by about a fifth from run to run on this machine. The budget is 5,000 core-seconds, so that a 2-core machine also finishes within 120 minutes. In separate runs on this machine the offset deck's 20 mismatch samples took about 780 core-seconds and one decode run about 100, the model bench about 125 at tt, and the flow about 60. The slicer's faults check took 118 s of wall time in that run, against 9 s in a run before the tracker fault was added, so nearly all of it is the tracker fault's three model runs.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits | one subcircuit a block, slicer.spice wires them |
| layout | one KLayout script for each drawn block (conveyor, normalizer), and the PNG renderer |
| benches | ngspice decks, one for each row group; benches/model holds the model's block sweeps and benches/datasheet the datasheet's measurements |
| rtl | trim search and its d_cosim wrapper |
| tb | self-checking testbench of the trim search around the model, Icarus reset test, and the command that runs both |
| model | real-number SystemVerilog model of the chain, its transfer testbench and the record testbench that sends the 64-bit pattern and the run-length records |
| flow | OpenROAD configuration, constraints and run script of the trim logic |
| scripts, tests | transfer reference, model fitting and the model's command bench, the datasheet's table and plot generators, with their tests; tests/faults holds the planted faults |
| signoff | configurations, locked limits copy, pending list; signoff/corners holds the corners that the drawn blocks and the crossing runs share, signoff/crossings the crossing runs |
| doc | datasheet with its generated row table and curves, design review table, crossings, design failure notes, layout pictures |
