* CLOCK AND CONTROL PINS, 1 KOHM AND 100 NS EDGES
* The clock runs inside the gate windows that each deck sets (clock_gate, in clock cycles,
* with every edge of the gate placed while the clock is low).
.param tclk=31.25u
Vclk clk_free 0 PULSE(0 {vdd} 0 100n 100n {tclk/2-100n} {tclk})
Bclk clk_drive 0 V = v(clk_free)*v(clk_gate)
Rclk clk_drive clk 1k
Vrst rst_drive 0 PWL(0 0 20u 0 20.1u {vdd})
Rrst rst_drive rst_n 1k
Ven en_drive 0 PWL(0 0 {t_en} 0 {t_en+100n} {vdd})
Ren en_drive trim_en 1k
Vtest test_drive 0 {test_level}
Rtest test_drive test_tie 1k
