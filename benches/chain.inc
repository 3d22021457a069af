* ANALOG CHAIN, AMMETERS ON I1 AND BETWEEN NORMALIZER AND COMPARATOR
Xbias vdd 0 ibias vbpc vbn bias
Xconveyor vdd 0 ienv ienv log_drain log_drain vlog vmean i1_copy i2 ibias vbpc vbn conveyor
Vi1 i1 i1_copy 0
Xtracker vdd 0 vlog vmean vmean tie ibias vbpc vbn tracker
Xnormalizer vdd 0 i1 i2 isum_out ibias vbpc vbn normalizer
Vsum isum_out isum 0
Xcomparator vdd 0 isum isum out hyst_en ibias vbpc vbn comparator
Xtrim_dac vdd 0 isum d4 d3 d2 d1 d0 ibias vbpc vbn trim_dac
Xdata_buffer data out vdd 0 sg13g2_buf_1
Xdata_load data_load data vdd 0 sg13g2_buf_1
