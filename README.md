# cratio-normalizer

Baseband data slicer for an on-off keyed wake-up receiver, in IHP SG13G2. It decodes 2 kb/s over a 20 dB range of envelope current (20 to 200 nA) without an AGC loop, from a 1.08 to 1.32 V supply at 0 to 70 C, and draws under 0.8 uW. The envelope is normalized against its own geometric mean by the subthreshold Gilbert gain cell of Andreou and Boahen ("Translinear Circuits in Subthreshold MOS", section 3.1.1), so the slicing threshold does not depend on amplitude.

```
             vdd                                   ibias (10 nA drawn out)
              |                                         |
  ienv --> [ conveyor ]---vlog--------+          [ bias tree ]---> every block
              |   i1   i2 <--vmean-+  |
              v   v                |  v
         [ normalizer ]         [ tracker ]   OTA follower on 10 pF, tie switch
              | IB (I1 - I2)/(I1 + I2)  ^ tie
              v                         |
            isum <-- [ trim DAC ] <-----+---- code -- [ trim logic ] <-- clk rst_n trim_en test_tie
              |                         |                  ^
         [ comparator ] -- hyst_off ----+                  |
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

All figures below come from the schematic (no block is drawn yet), from one `signoff run signoff/slicer.toml` that `.ci/run` made in a clean clone on 2026-12-22, with the kit's corner models: tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 70 C). None comes from an extracted layout or from the model, which do not exist yet. Rows that are missed or not yet built are listed in signoff/pending.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| decode_typical, bit errors at 20 and 200 nA | 0 | 0 and 0 | | | met |
| decode_corners, bit errors at 20 and 200 nA | 0 | 0 and 0 | 0 and 0 | 0 and 0 | met |
| flatness, 20 to 200 nA | 1.5 dB | 0.32 dB | 0.37 dB | 1.14 dB | met |
| flatness_600 (stretch), 20 to 600 nA | 1.5 dB | 1.36 dB | 1.49 dB | 2.19 dB | printed, missed at fast |
| bandwidth at 20 nA | 20 kHz min | | 62.4 kHz | | met |
| offset_trimmed, 20 mismatch samples | +/- 3% of IB | -1.61% to +0.98% | | | met |
| offset_untrimmed (stretch), 20 samples | +/- 20% of IB | -10.09% to +0.97% | | | printed |
| trim_cycles | 64 | 56.0 | 56.0 | 56.0 | met |
| bias_startup | 1.0 ms | 0.10 ms | 0.10 ms | 0.11 ms | met |
| power at 200 nA | 0.8 uW | 0.62 uW | | | met |
| conveyor_stability at 4 and 200 nA | 45 deg min | 62.4, 76.2 | 62.5, 74.1 | 68.1, 83.8 | met |
| tracker_stability | 45 deg min | 89.2 | 89.1 | 93.5 | met |
| comparator_stability at 0.5 and 10 nA | 45 deg min | 78.4, 83.9 | 75.3, 83.3 | 87.4, 98.5 | met |
| vlog_floor, log device drain at 4 nA (own row) | 150 mV min | 196 mV | 181 mV | 196 mV | met |
| tail_margin at 0.8 IB (own row) | 100 mV min | | 102.2 mV | | met |
| dac_step, largest step (own row) | 1.5 LSB | 1.24 | 1.08 | 1.15 | met |
| transfer_error (own stretch row), against IB (I1 - I2)/(I1 + I2) | 5% of IB | 11.7% | 14.0% | 16.4% | printed, missed |
| model_agreement, model_pattern, logic and flow rows | | | | | not built, pending |

The log device's gate (vlog) itself sits at 120 mV (tt), 179 mV (slow) and 45 mV (fast) at 4 nA, because the kit's lv NMOS threshold is that low when fast and hot; the design holds the device's drain instead, which is what keeps it saturated (design review, finding 4). The transfer bench sweeps I1 from a tenth to ten times I2 at 20, 63 and 200 nA with the trim DAC at mid-scale, so its error includes the untrimmed offset of the normalizer and the comparator. Its worst points lie outside the span of the pattern: 11.7% of IB at tt at 200 nA with I1/I2 = 6.2, 14.0% at slow, and 16.4% at fast at 20 nA with I1/I2 = 10. Within the pattern's span, I1/I2 from 0.45 to 2.2, the largest errors are 6.5% (tt), 7.6% (slow) and 13.1% (fast), read from the same run's transfer.csv files.

How the benches run: the whole-slicer decks power up from zero supply, because ngspice finds no DC operating point of the slicer with the comparator's hysteresis on (pending item comparator_dc_convergence). The 32 kHz clock, the slowest thing to simulate, runs only where the logic acts: in decode from three cycles before the enable to just after the search, in start-up from three cycles before the enable, in power from one cycle before the enable through the averaging window, and in offset for the test_tie synchroniser and for the search. With test_tie high the search skips its 24-cycle settling wait, because the tie already holds the tracker, so the offset deck's search takes 33 cycles; decode, start-up and power run the normal 57-cycle sequence (56.0 cycles from the enable edge to trim_done). The trim logic runs as RTL in Icarus through ngspice's d_cosim, with kit sg13g2_buf_1 cells on transistors at every boundary pin. All decks use reltol=1e-4, Gear, abstol=1e-15 and chgtol=1e-16, which suit currents of tens of picoamps.

## Running it

    make sim     # decode bench at typical, prints bit_errors at 20 and 200 nA
    make test    # pytest, then signoff run on every configuration in signoff/, then signoff/pending

The project needs the `signoff` command, which judges every figure against the locked limits in signoff/slicer.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints. It also needs ngspice with d_cosim, Icarus Verilog, Yosys with read_slang and the IHP SG13G2 PDK under PDK_ROOT. CI runs `.ci/run`, which installs pytest and calls `make test`.

CI wall time: 1569 s (26 minutes) on 8 cores, measured by `.ci/run` in a clean clone with an empty HOME on 2026-12-22, the same run as the table; it ended SIGNOFF OPEN with exit status 0. The offset bench's 20 mismatch samples take about half of it, and every whole-slicer deck spends most of its time at the clock edges in the boundary buffers of the trim logic.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits | one subcircuit a block, slicer.spice wires them |
| benches | ngspice decks, one for each row group |
| rtl | trim search and its d_cosim wrapper |
| scripts, tests | transfer reference and its tests |
| signoff | configuration, locked limits copy, pending list |
| doc | design review table, design failure notes |
