# Conveyor: the log diode leaves saturation when fast and hot

## What was seen

The lv NMOS threshold is so low at ff and 70 C that the log device, sized W/L = 0.1 (two 2u/10u in series), needs only about 45 mV of gate voltage for 4 nA in saturation. As a plain diode its drain would sit at the same 45 mV, which is 1.5 UT, while the I1 copy and the I2 transistor have 0.7 V or more across them. A narrower device that holds its gate at 150 mV there is in strong inversion at 200 nA, and a wider one needs a negative gate voltage at 4 nA.

The first attempt was a source follower from the drain to the gate. Its shift is an NMOS gate voltage, which is low when fast and high when slow, so at slow and 200 nA it lifted the drain to about 0.57 V and the input node above 0.65 V.

## Cause

Any diode connection makes the drain-source voltage of the log device equal to its gate voltage, and that voltage falls below 4 UT at the fast corner for every size that stays out of strong inversion at 200 nA.

## Fix

The log device is no longer a diode. A small symmetric OTA (the drain hold amplifier, about 1.1 nA) compares log_drain with vss through a pair whose widths differ by 800 and drives vlog, so log_drain sits about 6.7 nUT above vss: 196 mV at tt, 181 mV at slow and 196 to 229 mV at fast. Because the drain no longer moves with the level, its small saturation error is the same at 4 nA and 200 nA. A 1.35 pF cap_cmim from log_drain to vlog closes the loop at high frequency, so the pair behaves as a diode there and the slow amplifier only sets the DC level.

vlog itself stays below 150 mV at tt (120 mV) and fast (45 mV) at 4 nA. The floor that keeps the log device saturated is now on its drain, so the project's row vlog_floor holds log_vds_mv, which conveyor_op prints beside vlog_mv, to at least 150 mV at every corner.
