.include circuits/trim_logic.spice

.subckt slicer vdd vss ienv ibias clk rst_n trim_en test_tie data trim_done

* ANALOG CHAIN
Xbias vdd vss ibias vbpc vbn bias
Xconveyor vdd vss ienv ienv log_drain log_drain vlog vmean i1 i2 ibias vbpc vbn conveyor
Xtracker vdd vss vlog vmean vmean tie ibias vbpc vbn tracker
Xnormalizer vdd vss i1 i2 isum ibias vbpc vbn normalizer
Xcomparator vdd vss isum isum out hyst_en ibias vbpc vbn comparator
Xtrim_dac vdd vss isum d4 d3 d2 d1 d0 ibias vbpc vbn trim_dac

* DATA OUTPUT AND TRIM LOGIC
Xdata_buffer data out vdd vss sg13g2_buf_1
Xlogic vdd vss clk rst_n trim_en test_tie data d4 d3 d2 d1 d0 tie hyst_en trim_done trim_logic
.ends slicer
