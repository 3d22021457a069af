.subckt trim_logic vdd vss clk rst_n trim_en test_tie data d4 d3 d2 d1 d0 tie hyst_en trim_done

* INPUT BUFFERS
* The clock enters its bridge directly. It drives no analog node, and a kit buffer
* there costs about 130 timepoints of the whole slicer at every edge.
XBI1 rst_n_b rst_n vdd vss sg13g2_buf_1
XBI2 trim_en_b trim_en vdd vss sg13g2_buf_1
XBI3 test_tie_b test_tie vdd vss sg13g2_buf_1
XBI4 data_b data vdd vss sg13g2_buf_1

* LOGIC
* The thresholds and the high level follow the supply parameter, so every
* corner sees a full swing at the boundary buffers.
AIN [clk rst_n_b trim_en_b test_tie_b data_b] [clk_q rst_n_q trim_en_q test_tie_q data_q] trim_in
.model trim_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
ASAR [clk_q rst_n_q trim_en_q test_tie_q data_q] [d4_q d3_q d2_q d1_q d0_q tie_q hyst_en_q trim_done_q] trim_sar
.model trim_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_sar.vvp"]
AOUT [d4_q d3_q d2_q d1_q d0_q tie_q hyst_en_q trim_done_q] [d4_a d3_a d2_a d1_a d0_a tie_a hyst_en_a trim_done_a] trim_out
.model trim_out dac_bridge out_low=0 out_high={vdd}

* OUTPUT BUFFERS
XBO0 d4 d4_a vdd vss sg13g2_buf_1
XBO1 d3 d3_a vdd vss sg13g2_buf_1
XBO2 d2 d2_a vdd vss sg13g2_buf_1
XBO3 d1 d1_a vdd vss sg13g2_buf_1
XBO4 d0 d0_a vdd vss sg13g2_buf_1
XBO5 tie tie_a vdd vss sg13g2_buf_1
XBO6 hyst_en hyst_en_a vdd vss sg13g2_buf_1
XBO7 trim_done trim_done_a vdd vss sg13g2_buf_1

* WIRE LOADS
XCw1 rst_n_b vss cparasitic c=2f
XCw2 trim_en_b vss cparasitic c=2f
XCw3 test_tie_b vss cparasitic c=2f
XCw4 data_b vss cparasitic c=2f
XCw5 d4_a vss cparasitic c=2f
XCw6 d3_a vss cparasitic c=2f
XCw7 d2_a vss cparasitic c=2f
XCw8 d1_a vss cparasitic c=2f
XCw9 d0_a vss cparasitic c=2f
XCw10 tie_a vss cparasitic c=2f
XCw11 hyst_en_a vss cparasitic c=2f
XCw12 trim_done_a vss cparasitic c=2f
XCp0 clk vss cparasitic c=5f
XCp1 rst_n vss cparasitic c=5f
XCp2 trim_en vss cparasitic c=5f
XCp3 test_tie vss cparasitic c=5f
XCp4 data vss cparasitic c=5f
XCp5 d4 vss cparasitic c=5f
XCp6 d3 vss cparasitic c=5f
XCp7 d2 vss cparasitic c=5f
XCp8 d1 vss cparasitic c=5f
XCp9 d0 vss cparasitic c=5f
XCp10 tie vss cparasitic c=5f
XCp11 hyst_en vss cparasitic c=5f
XCp12 trim_done vss cparasitic c=5f
.ends trim_logic
