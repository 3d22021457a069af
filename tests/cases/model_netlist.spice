.subckt pair vdd vss a b
XQ1 a a vdd vdd sg13_lv_pmos w=4u l=1u ng=4      ; input diode
XQ3 b a t t sg13_lv_pmos w=360u l=1u ng=32
XQ7 b a t t sg13_lv_pmos w=360u ng=32
XQ8 b a t t sg13_lv_pmos w=3x0u l=1u ng=32
.ends pair
