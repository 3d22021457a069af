.subckt bias vdd vss vbp vbpc vbn

* MASTER
XMP0 nm vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1       ; unit source, long for matching and low Early effect
XMPC0 vbp vbpc nm vdd sg13_lv_pmos w=1u l=2u ng=1      ; cascode, drain tied to the unit gate
XCw0 nm vss cparasitic c=2f
XCw1 vbp vss cparasitic c=5f

* NMOS REFERENCE
XMP2 vbn vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1      ; uncascoded so vbn never waits on vbpc at start-up
XMN2 vbn vbn vss vss sg13_lv_nmos w=0.5u l=10u ng=1    ; narrow to keep VGS above 3 UT when hot
XCw2 vbn vss cparasitic c=5f

* CASCODE BIAS
XMN1 vbpc vbn vss vss sg13_lv_nmos w=0.5u l=10u ng=1
XMB1 vbpc vbpc b1 vdd sg13_lv_pmos w=0.15u l=9u ng=1   ; three in series, 1/90 of the cascode's W/L
XMB2 b1 vbpc b2 vdd sg13_lv_pmos w=0.15u l=9u ng=1     ; puts the unit source about 4.5 nUT from vdd
XMB3 b2 vbpc vdd vdd sg13_lv_pmos w=0.15u l=9u ng=1
XCw3 vbpc vss cparasitic c=5f
XCw4 b1 vss cparasitic c=2f
XCw5 b2 vss cparasitic c=2f
.ends bias
