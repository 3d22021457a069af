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
| trim_en | in | a rising edge starts the offset search, which needs a steady envelope within ienv's range (4 to 200 nA), never none (datasheet, section "Trim sequence") |
| test_tie | in | high: inputs tied with hysteresis on, for offset measurement; the trim search then skips its 24-cycle settling wait |
| data | out | sliced data, 1 when the envelope is above its mean |
| trim_done | out | search finished, code held |

## Results

All figures below come from the clean-clone run of `.ci/run` on 2026-12-23 on commit 24e4c15, with the kit's corner models: tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs) and fast (ff, 1.32 V, 70 C, passives bcs). The conveyor and the normalizer are simulated from their extracted layouts (capacitance only) and every other block from its schematic, in every deck that contains them. The model rows compare the real-number model, whose parameters come from block sweeps at the same corner, with those netlists. The logic and flow rows come from Icarus and from the OpenROAD flow of the trim logic. Rows that are missed or not yet built are listed in signoff/pending.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| decode_typical, bit errors at 20 and 200 nA | 0 | 0 and 0 | | | drawn blocks extracted | met |
| decode_corners, bit errors at 20 and 200 nA | 0 | 0 and 0 | 0 and 0 | 0 and 0 | drawn blocks extracted | met |
| flatness, 20 to 200 nA | 1.5 dB | 0.31 dB | 0.39 dB | 0.65 dB | drawn blocks extracted | met |
| flatness_600 (stretch), 20 to 600 nA | 1.5 dB | 1.12 dB | 1.27 dB | 1.56 dB | drawn blocks extracted | printed, missed at fast |
| bandwidth at 20 nA | 20 kHz min | | 42.6 kHz | | drawn blocks extracted | met |
| offset_trimmed, 20 mismatch samples | +/- 3% of IB | -1.08% to +0.76% | | | drawn blocks extracted | met |
| offset_untrimmed (stretch), 20 samples | +/- 20% of IB | -8.13% to +3.60% | | | drawn blocks extracted | printed |
| operating_offset (own row), threshold that a run meets, tie open and tracker settled, 20 samples, worse of 20 and 200 nA | +/- 4% of IB | -1.52% to +2.20% | | | drawn blocks extracted | met |
| operating_offset_corners (own row), the same without mismatch | +/- 4% of IB | -0.46% | +1.07% | -0.69% | drawn blocks extracted | met |
| trim_cycles | 64 | 57.0 | 57.0 | 56.0 | drawn blocks extracted | met |
| bias_startup | 1.0 ms | 0.10 ms | 0.10 ms | 0.12 ms | drawn blocks extracted | met |
| tie_release (own row), vmean - vlog three cycles after the tie opens at power-up, 4 nA | +/- 2 mV | -12.7 mV | -10.8 mV | -10.2 mV | drawn blocks extracted | missed, pending |
| power at 200 nA | 0.8 uW | 0.56 uW | | | drawn blocks extracted | met |
| conveyor_stability at 4 and 200 nA | 45 deg min | 62.8, 76.0 | 62.8, 73.9 | 69.4, 84.5 | conveyor extracted | met |
| tracker_stability | 45 deg min | 85.6 | 86.1 | 85.3 | drawn blocks extracted | met |
| follower_headroom (own row), margin over 4 UT across the tracker's pair and mirrors at 4 and 20 nA | 0 mV min | 103.5, 94.9 mV | 144.6, 137.3 mV | 22.3, 30.4 mV | drawn blocks extracted | met |
| comparator_stability at 0.5 and 10 nA | 45 deg min | 77.9, 83.3 | 74.6, 82.9 | 86.9, 98.2 | normalizer extracted | met |
| vlog_floor, log device drain at 4 nA (own row) | 150 mV min | 196 mV | 181 mV | 197 mV | drawn blocks extracted | met |
| hold_stability, worst of 4 and 200 nA, tie open and closed (own row) | 45 deg min | 80.2 | 81.0 | 85.0 | drawn blocks extracted | met |
| conveyor_startup at 600 nA (own row) | 1.8 ms | 1.25 ms | 1.60 ms | 0.81 ms | drawn blocks extracted | met |
| tail_margin at 0.8 IB (own row) | 100 mV min | | 117.1 mV | | normalizer extracted | met |
| decision_headroom (own row) | 100 mV min | 168.4 mV | 145.5 mV | 155.9 mV | normalizer extracted | met |
| decision_time at half an LSB (own row) | 4 cycles | 1.40 | 1.37 | 1.55 | normalizer extracted | met |
| dac_headroom (own row), margin over 4 UT in every trim DAC branch | 100 mV min | 146.6 mV | 125.5 mV | 155.2 mV | normalizer extracted | met |
| dac_step, largest step (own row) | 1.5 LSB | 1.09 | 1.08 | 1.13 | normalizer extracted | met |
| threshold_shift (own row), centre of the balanced pattern's eye at 200 against 20 nA | +/- 3% of IB | -1.95% | -1.92% | -1.40% | drawn blocks extracted | met |
| threshold_shift_600 (own stretch row), the same at 600 nA | +/- 3% of IB | -3.07% | -2.95% | -2.01% | drawn blocks extracted | printed, missed at tt |
| transfer_error (own stretch row), against IB (I1 - I2)/(I1 + I2) | 5% of IB | 11.6% | 13.5% | 14.5% | normalizer extracted | printed, missed |
| model_agreement, model against transistors on the normalized transfer | 5% of full scale | 1.76% | | | model and drawn blocks extracted | met |
| model_pattern (stretch), bit errors of the 64-bit pattern at 20 and 200 nA | 0 | 0 | 0 | 0 | model | printed, met |
| run_length (own row), longest run of equal bits that the model decodes, worse of 20 and 200 nA | 64 bits min | 64 | 64 | 64 | model | met |
| logic_bench, failed checks of the trim testbench around the model | 0 | 0 | | | RTL and model, Icarus | met |
| logic_reset, outputs unknown after reset | 0 | 0 | | | RTL, Icarus | met |
| flow_routing, router violations | 0 | 0 | | | routed trim logic | met |
| flow setup and hold slack, slow Liberty, 5% derate | 0 ns min | | 31248 ns, 0.276 ns | | routed trim logic | met |
| flow setup and hold slack, fast Liberty, 5% derate | 0 ns min | | | 31249 ns, 0.117 ns | routed trim logic | met |
| tracker_tau (own row), tracker time constant fitted by the model bench | 1.5 to 2.5 ms | 2.03 ms | 2.18 ms | 1.81 ms | drawn blocks extracted, fitted | met |
| logic_power (own row), routed gates with the clock running; slow and fast Liberty printed | 0.8 uW | 0.088 uW | 0.183 uW | 0.136 uW | routed trim logic, OpenSTA | met (judged at typical) |
| goal: power plus logic_power | 0.8 uW | 0.65 uW | | | | met |

The drawn blocks have configurations of their own, each judged on its extracted layout alone, with zero DRC errors and an LVS match in the same run:

| Block | Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| conveyor | input_node, input voltage at 4 and 200 nA | 650 mV | 542 mV | 577 mV | 481 mV | met |
| conveyor | copy_error (stretch), I1 against the current into ienv | 5% | 16.3% | 16.1% | 18.6% | printed, missed |
| normalizer | normalizer_error, against IB (I1 - I2)/(I1 + I2) at I1/I2 = 2.24 and 0.45 | 5% of IB | 6.6% | 7.6% | 11.8% | missed, out of reach after three recorded attempts, pending |
| normalizer | normalizer_spread (stretch), 200 against 20 nA | 1.2 dB | 1.22 dB | 1.31 dB | 1.47 dB | printed, missed |

The conveyor covers 8954 um2 with 357 fF of extracted wiring, and the normalizer 2914 um2 with 210 fF; doc/conveyor_layout.png and doc/normalizer_layout.png show them (made by layout/snapshot.py from the built GDS). The copy error is common to I1 and the I2 transistor, whose drains sit at the same voltage, so it cancels in the normalizer (failure note "Conveyor: the I1 copy runs 11 to 19% high"). The normalizer alone misses its own equation at 200 nA through moderate inversion of its input diodes and at fast through leakage into its output pair. Three attempts are recorded in the failure note "Normalizer: 5% against its own equation missed at 200 nA and at fast", and the only one that meets the row, on the schematic, loses the chain's operating point, so the row stays out of reach and pending with the figures above; in the chain the source loss at 20 nA works against the first, and the trim takes out the offset part of the second, which is why flatness and decoding hold.

The log device's gate (vlog) itself sits at 120 mV (tt), 179 mV (slow) and 45 mV (fast) at 4 nA, because the kit's lv NMOS threshold is that low when fast and hot; the design holds the device's drain instead, which is what keeps it saturated (design review, finding 4). The transfer bench sweeps I1 from a tenth to ten times I2 at 20, 63 and 200 nA with the trim DAC at mid-scale, so its error includes the untrimmed offset of the normalizer and the comparator, and its worst points lie outside the span of the pattern.

How the benches run: decode, offset, power, flatness and bandwidth start from ngspice's operating point at the mean envelope. On a DC envelope the tracker balances I1 and I2, so that operating point puts the comparator at its trip, where Newton, gmin and source stepping fail; these decks inject 1 uA into the comparator's decision node for the operating point and the first microsecond (benches/trip_start.inc), which holds data low, and the transient releases it (failure note "Whole slicer: the operating point sits at the comparator's trip"). The logic resets hyst_en to 0, which is also what its bridges give at the operating point, and the hysteresis comes on at the first clock edge after reset. Only startup and conveyor_startup ramp the supply from zero, because start-up is what they show. normalizer_op, comparator_decision at slow and one or two points of the transfer sweep next to the comparator's trip fall back to a transient operating point, which runs 3 ms there. The clock enters the trim logic through its bridge alone and runs only where the logic acts: in decode from about one cycle before the enable to just after the search, in startup from three cycles before the enable, and in power from one cycle before the enable through the averaging window. The trim logic runs as RTL in Icarus through ngspice's d_cosim, with kit sg13g2_buf_1 cells on transistors at its other boundary pins. The offset deck does not run the logic: its control section makes the same successive search (six clock cycles a bit, the same decision rule) by altering the code sources while the transient is stopped, because the clocked logic cost about a minute a sample; decode and startup trim through the logic. After each search it reads the threshold that a run meets from two operating points with the tie open. All decks use reltol=1e-4, abstol=1e-15 and chgtol=1e-16, which suit currents of tens of picoamps, and Gear integration, except the offset and flatness decks, which use trapezoidal integration with trtol=1 because Gear stalled there as a code edge of the search began and at a comparator edge at slow, and the model bench's tracker deck, which reads only voltages and runs at abstol=1e-14.

Each block's shortest benches were also run once outside CI at the crossings of the specification's ranges (doc/crossings.rst).

Planted faults, each a patch in tests/faults that signoff applies to a copy of the project, must each fail their check: trim_wrong_sign (logic_bench), tracker_short_tail (tracker_tau, the tracker's tail stack shortened so that its time constant falls to about 0.8 ms), tracker_short_mirror (operating_offset_corners, one unit of the tracker's output mirror copy shorted, which moves the operating threshold to about +29 to +37% of IB) and, in the normalizer's own configuration, a crossed output pair that LVS must catch. conveyor_small_bypass (hold_stability) is no longer caught and stays in the check as a listed miss in signoff/pending: the diode-loop capacitor that it halves was sized for the tracker's 10 pF on vlog while the tie is closed, and the present tracker keeps that capacitor on a node of its own. In the clean-clone run on commit 24e4c15, trim_wrong_sign, tracker_short_tail (0.78, 0.83 and 0.74 ms at tt, slow and fast), tracker_short_mirror (+35.4%, +37.3% and +29.1% of IB) and the crossed pair were caught, and conveyor_small_bypass left hold_stability at 63.7 degrees at worst.

The datasheet (doc/datasheet.rst) gives every row at each corner in a table that scripts/datasheet_rows.py generates from a whole run, with the measurements beside the rows and the curves that scripts/plot_datasheet.py draws.

## Running it

    make layout     # the drawn blocks' GDS in build/layout, from their KLayout scripts
    make sim        # decode bench at typical, prints bit_errors at 20 and 200 nA
    make test       # pytest, then signoff run on every configuration in signoff/, then signoff/pending
    make crossings  # each block's shortest benches at the crossings, outside CI, logs in build/crossings
    make datasheet  # the datasheet's measurements beside the rows, outside CI, logs in build/datasheet
    make datasheet-doc  # the datasheet's row table and curves, from the last make signoff in build/signoff

The project needs the `signoff` command, which judges every figure against the locked limits in signoff/slicer.limits.toml and the drawn blocks in their own configurations (signoff/conveyor.toml, signoff/normalizer.toml). Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints. It also needs ngspice with d_cosim, Icarus Verilog, Yosys with read_slang, KLayout, OpenROAD and OpenSTA with the OpenROAD flow scripts under FLOW_HOME, and the IHP SG13G2 PDK under PDK_ROOT. CI runs `.ci/run`, which installs pytest, builds the RTL, the synthesis check and the layouts, and calls `make test`.

CI time: 718 s of wall time and 4391 s of CPU time (user plus system of every child process) on 8 cores, printed by `.ci/run` in a clean clone with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME on 2026-12-23 on commit 24e4c15, the run that the tables give. It ended with signoff/conveyor.toml at SIGNOFF PASS, signoff/normalizer.toml at SIGNOFF OPEN (normalizer_error) and signoff/slicer.toml at SIGNOFF OPEN (tie_release and the listed miss conveyor_small_bypass), each open item listed in signoff/pending, and exit status 0. A clean-clone run on commit f982da6, which gathers the decks' start off the comparator's trip into benches/trip_start.inc and sets the offset search's code edge in one place, gave the same figures in every row of the tables, ended the same way with exit 0 and took 748 s of wall time and 4631 s of CPU time (`git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) bash .ci/run`, away from ../shared, so its lock check was not applicable). A second clean-clone run, on commit 840131a, which changes only documents, ended the same way (exit 0) but took 1186 s of wall time and 6736 s of CPU time, because the crossing runs (`make crossings`, 48 runs) shared the 8 cores with it; CPU time grows when other jobs share the cores, so the budget holds for CI alone on the machine. The budget is 5,000 core-seconds, so that a 2-core machine also finishes within 120 minutes. The slicer's spec check took 479 s and its faults check 209 s of wall time in that run, most of the latter the tracker faults' three model runs and three offset runs.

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
