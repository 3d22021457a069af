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
| test_tie | in | high: inputs tied with hysteresis on, for offset measurement |
| data | out | sliced data, 1 when the envelope is above its mean |
| trim_done | out | search finished, code held |

## Results

All figures below come from the schematic (no block is drawn yet), simulated by `signoff run signoff/slicer.toml` in a clean clone on 2026-12-21 (that run stopped on an error before its end, see the notes below the table), with the kit's corner models: tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 70 C). None comes from an extracted layout or from the model, which do not exist yet. Rows that are missed or not yet built are listed in signoff/pending.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| decode_typical, bit errors at 20 and 200 nA | 0 | 0 and 0 | | | met |
| decode_corners, bit errors at 20 and 200 nA | 0 | 0 and 0 | 0 and 0 | 0 and 0 | met |
| flatness, 20 to 200 nA | 1.5 dB | 0.32 dB | 0.35 dB | 1.65 dB | missed at fast |
| flatness_600 (stretch), 20 to 600 nA | 1.5 dB | 0.65 dB | 1.02 dB | 2.52 dB | printed |
| bandwidth at 20 nA | 20 kHz min | | 54.3 kHz | | met |
| offset_trimmed, mismatch samples | +/- 3% of IB | -1.65% to +0.20% (3) | | | met in all 20 samples (3) |
| offset_untrimmed (stretch) | +/- 20% of IB | -11.24% to +2.29% (3) | | | printed |
| trim_cycles | 64 | 56.0 (1) | (2) | 56.0 (1) | met at tt and fast |
| bias_startup | 1.0 ms | 0.10 ms (1) | (2) | 0.11 ms (1) | met at tt and fast |
| power at 200 nA | 0.8 uW | 0.58 uW | | | met |
| conveyor_stability at 4 and 200 nA | 45 deg min | 62.4, 76.2 | 62.5, 74.1 | 68.1, 83.8 | met |
| tracker_stability | 45 deg min | 89.2 | 89.1 | 93.5 | met |
| comparator_stability at 0.5 and 10 nA | 45 deg min | 70.7, 79.6 | 68.0, 78.9 | 82.9, 94.5 | met |
| vlog_floor, log device drain at 4 nA (own row) | 150 mV min | 196 mV | 181 mV | 196 mV | met |
| tail_margin at 0.8 IB (own row) | 100 mV min | | 100.2 mV | | met |
| dac_step, largest step (own row) | 1.5 LSB | 1.10 | 1.08 | 1.15 | met |
| model_agreement, model_pattern, logic and flow rows | | | | | not built, pending |

The log device's gate (vlog) itself sits at 120 mV (tt), 179 mV (slow) and 45 mV (fast) at 4 nA, because the kit's lv NMOS threshold is that low when fast and hot. The design holds the device's drain instead, which is what keeps it saturated (doc/design_review.rst, finding 4). The normalized transfer against the ideal translinear equation, IB (I1 - I2)/(I1 + I2), is recorded by the transfer bench: the largest error is 6.0% of IB at tt, at 200 nA, where the input diodes enter moderate inversion (single-bench run `signoff sim signoff/slicer.toml transfer --corner tt`).

Notes to the table: (1) the start-up runs finished after signoff itself had stopped on an error (some of its ngspice runs had been killed by hand), so these figures were read from the run logs and were not judged by signoff; (2) slow had not finished; (3) read from the 20 run logs in the same way.

The whole-slicer decks power up from zero supply, because ngspice finds no DC operating point of the slicer with the comparator's hysteresis on (doc/failures/slicer-dc_operating_point.md). The decode and offset decks also stop the 32 kHz clock outside the trim search, because a running clock makes the whole-slicer transient about five times slower. The power bench keeps the clock running.

## Running it

    make sim     # decode bench at typical, prints bit_errors at 20 and 200 nA
    make test    # pytest, then signoff run on every configuration in signoff/, then signoff/pending

The project needs the `signoff` command, which judges every figure against the locked limits in signoff/slicer.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints. It also needs ngspice with d_cosim, Icarus Verilog, Yosys with read_slang and the IHP SG13G2 PDK under PDK_ROOT. CI runs `.ci/run`, which installs pytest and calls `make test`.

CI wall time is above the 30-minute aim. The first whole run on 8 cores was not completed (signoff stopped on a run log that had been removed by hand), and its runs were still going after 48 minutes, because each of the 20 mismatch samples of the offset bench takes about 10 CPU minutes of whole-slicer transient and signoff runs eight at a time. Every whole-slicer deck spends most of its time at the clock edges in the boundary buffers of the trim logic.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits | one subcircuit a block, slicer.spice wires them |
| benches | ngspice decks, one for each row group |
| rtl | trim search and its d_cosim wrapper |
| scripts, tests | transfer reference and its tests |
| signoff | configuration, locked limits copy, pending list |
| doc | design review table, design failure notes |
