.subckt normalizer vdd vss i1 i2 isum vbp vbpc vbn

* INPUT DIODES, WELL AT VDD
XQ1 i1 i1 vdd vdd sg13_lv_pmos w=4u l=1u ng=4      ; W/L 4: 200 nA in moderate inversion, traded for a narrower output pair; four fingers for the ABBA group
XQ2 i2 i2 vdd vdd sg13_lv_pmos w=4u l=1u ng=4      ; matched to Q1

* OUTPUT PAIR, WELL AT THE TAIL
* The kit's lv PMOS card loses current density above 14 um a finger (44% at 20 um), so the pair
* keeps 11.25 um fingers where the card is flat. 32 fingers interleave as whole pairs ABBA.
XQ3 isum i1 tail tail sg13_lv_pmos w=360u l=1u ng=32 ; S3/S1 = 90 leaves the tail 117 mV at 0.8 IB when slow and cold; gate-drain tunnelling grows with W
XQ4 nm4 i2 tail tail sg13_lv_pmos w=360u l=1u ng=32 ; matched to Q3, same L as Q1 so both pairs share one kappa

* TAIL
XQ5 tail vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1   ; one bias unit, uncascoded because the tail has no room

* OUTPUT MIRROR
XMN4A nm4 nm4 nm4a vss sg13_lv_nmos w=1u l=10u ng=1 ; four in series hold VGS near 4 UT at 5 nA when fast and hot
XMN4B nm4a nm4 nm4b vss sg13_lv_nmos w=1u l=10u ng=1
XMN4C nm4b nm4 nm4c vss sg13_lv_nmos w=1u l=10u ng=1
XMN4D nm4c nm4 vss vss sg13_lv_nmos w=1u l=10u ng=1
XMN3A isum nm4 nm3a vss sg13_lv_nmos w=1u l=10u ng=1 ; matched to the diode stack
XMN3B nm3a nm4 nm3b vss sg13_lv_nmos w=1u l=10u ng=1
XMN3C nm3b nm4 nm3c vss sg13_lv_nmos w=1u l=10u ng=1
XMN3D nm3c nm4 vss vss sg13_lv_nmos w=1u l=10u ng=1

.ends normalizer
