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

RESULTS_TABLE

## Running it

    make sim     # decode bench at typical, prints bit_errors at 20 and 200 nA
    make test    # pytest, then signoff run on every configuration in signoff/, then signoff/pending

The project needs the `signoff` command, which judges every figure against the locked limits in signoff/slicer.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which `make test` prints. It also needs ngspice with d_cosim, Icarus Verilog, Yosys with read_slang and the IHP SG13G2 PDK under PDK_ROOT. CI runs `.ci/run`, which installs pytest and calls `make test`. CI_TIME

## Layout of the repository

| Folder | Content |
|---|---|
| circuits | one subcircuit a block, slicer.spice wires them |
| benches | ngspice decks, one for each row group |
| rtl | trim search and its d_cosim wrapper |
| scripts, tests | transfer reference and its tests |
| signoff | configuration, locked limits copy, pending list |
| doc | design review table, design failure notes |
