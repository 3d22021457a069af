.subckt trim_dac vdd vss isum d4 d3 d2 d1 d0 vbp vbpc vbn

* LADDER HEAD
* The ladder is an R-2R network of bias units (W/L = 1/10 each), so its branch currents divide by
* exactly two at every node whatever the region. The head makes the input resistance 4.84375 units,
* which sets the LSB to 0.4 IB / 31 with the half-LSB termination split between isum and the dump.
XM1 h1 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
XM2 h2 vbp h1 vdd sg13_lv_pmos w=1u l=10u ng=1
XM3 h3 vbp h2 vdd sg13_lv_pmos w=1u l=10u ng=1
XM4 n4 vbp h3 vdd sg13_lv_pmos w=1u l=8.45u ng=1          ; 0.84375 of a unit completes the head

* LADDER
XM5 n3 vbp n4 vdd sg13_lv_pmos w=1u l=10u ng=1
XM6 n2 vbp n3 vdd sg13_lv_pmos w=1u l=10u ng=1
XM7 n1 vbp n2 vdd sg13_lv_pmos w=1u l=10u ng=1
XM8 n0 vbp n1 vdd sg13_lv_pmos w=1u l=10u ng=1

* BIT LEGS
* Each leg is two units, then a cascode on vbpc that keeps the gate-to-drain tunnelling and
* junction leakage of the leg off the steered node. The cascode's W/L halves with the bit weight,
* so every x node sits at nearly the same voltage, about midway between vdd and isum at slow,
* where the ladder and the cascode then share the room evenly.
XM21 a0 vbp n0 vdd sg13_lv_pmos w=1u l=10u ng=1        ; bit 0, 0.5 LSB either way
XM22 x0 vbp a0 vdd sg13_lv_pmos w=1u l=10u ng=1
XM23 o0 vbpc x0 vdd sg13_lv_pmos w=0.15u l=10u ng=1    ; longest single device, 1/10 of bit 4 in place of 1/16
XM18 a1 vbp n1 vdd sg13_lv_pmos w=1u l=10u ng=1        ; bit 1, 1 LSB either way
XM19 x1 vbp a1 vdd sg13_lv_pmos w=1u l=10u ng=1
XM20 o1 vbpc x1 vdd sg13_lv_pmos w=0.15u l=8u ng=1
XM15 a2 vbp n2 vdd sg13_lv_pmos w=1u l=10u ng=1        ; bit 2, 2 LSB either way
XM16 x2 vbp a2 vdd sg13_lv_pmos w=1u l=10u ng=1
XM17 o2 vbpc x2 vdd sg13_lv_pmos w=0.3u l=8u ng=1
XM12 a3 vbp n3 vdd sg13_lv_pmos w=1u l=10u ng=1        ; bit 3, 4 LSB either way
XM13 x3 vbp a3 vdd sg13_lv_pmos w=1u l=10u ng=1
XM14 o3 vbpc x3 vdd sg13_lv_pmos w=0.3u l=4u ng=1
XM9 a4 vbp n4 vdd sg13_lv_pmos w=1u l=10u ng=1        ; bit 4, 8 LSB either way
XM10 x4 vbp a4 vdd sg13_lv_pmos w=1u l=10u ng=1
XM11 o4 vbpc x4 vdd sg13_lv_pmos w=0.3u l=2u ng=1

* TERMINATION
* The 2R termination is two 4R halves, one to isum and one to the dump, for the half-LSB offset.
XM24 ta1 vbp n0 vdd sg13_lv_pmos w=1u l=10u ng=1
XM25 ta2 vbp ta1 vdd sg13_lv_pmos w=1u l=10u ng=1
XM26 ta3 vbp ta2 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27 isum vbp ta3 vdd sg13_lv_pmos w=1u l=10u ng=1
XM28 tb1 vbp n0 vdd sg13_lv_pmos w=1u l=10u ng=1
XM29 tb2 vbp tb1 vdd sg13_lv_pmos w=1u l=10u ng=1
XM30 tb3 vbp tb2 vdd sg13_lv_pmos w=1u l=10u ng=1
XM31 dump vbp tb3 vdd sg13_lv_pmos w=1u l=10u ng=1

* PEDESTAL
* Nine units and two 2R legs give 0.54 nA into the dump and the same into isum, so the dump
* mirror never runs below half a nanoamp. Without it the diode would carry 32 pA at code 31, sit
* near 0.18 V when fast and settle with a time constant of about 65 us.
XM32 p1 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
XM33 p2 vbp p1 vdd sg13_lv_pmos w=1u l=10u ng=1
XM34 p3 vbp p2 vdd sg13_lv_pmos w=1u l=10u ng=1
XM35 p4 vbp p3 vdd sg13_lv_pmos w=1u l=10u ng=1
XM36 p5 vbp p4 vdd sg13_lv_pmos w=1u l=10u ng=1
XM37 p6 vbp p5 vdd sg13_lv_pmos w=1u l=10u ng=1
XM38 p7 vbp p6 vdd sg13_lv_pmos w=1u l=10u ng=1
XM39 p8 vbp p7 vdd sg13_lv_pmos w=1u l=10u ng=1
XM40 pp vbp p8 vdd sg13_lv_pmos w=1u l=10u ng=1
XM41 pa vbp pp vdd sg13_lv_pmos w=1u l=10u ng=1
XM42 isum vbp pa vdd sg13_lv_pmos w=1u l=10u ng=1
XM43 pb vbp pp vdd sg13_lv_pmos w=1u l=10u ng=1
XM44 dump vbp pb vdd sg13_lv_pmos w=1u l=10u ng=1

* DUMP MIRROR
* Thick-oxide devices put the diode within about 0.12 V of the isum rest voltage at every corner,
* so the copy works at nearly the diode's own drain voltage without a cascode. An lv NMOS here
* leaks about 1 nA at VGS = 0 when fast and hot, and its diode would sit near 0.1 V.
XM46 dump dump vss vss sg13_hv_nmos w=2u l=10u ng=1       ; 20 um2, because thick oxide matches about half as well as lv
XM55 isum dump vss vss sg13_hv_nmos w=2u l=10u ng=1

* COMPLEMENTS
XM63 d0b d0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XM64 d0b d0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XM65 d1b d1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XM66 d1b d1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XM67 d2b d2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XM68 d2b d2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XM69 d3b d3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XM70 d3b d3 vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XM71 d4b d4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XM72 d4b d4 vss vss sg13_lv_nmos w=0.15u l=1u ng=1

* STEERING
* PMOS switches only, off with the gate at vdd, because an off lv NMOS leaks nanoamps when fast and hot.
* Small gates keep the tunnelling current of an off switch near 1.5 pA at 70 C.
XM73 isum d0b o0 vdd sg13_lv_pmos w=0.3u l=0.3u ng=1       ; d high steers the bit to isum
XM74 dump d0 o0 vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
XM75 isum d1b o1 vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
XM76 dump d1 o1 vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
XM77 isum d2b o2 vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
XM78 dump d2 o2 vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
XM79 isum d3b o3 vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
XM80 dump d3 o3 vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
XM81 isum d4 o4 vdd sg13_lv_pmos w=0.3u l=0.3u ng=1        ; top bit inverted, d4 low steers it to isum
XM82 dump d4b o4 vdd sg13_lv_pmos w=0.3u l=0.3u ng=1

* WIRE LOADS
XCw1 isum vss cparasitic c=5f
XCw2 d4 vss cparasitic c=5f
XCw3 d3 vss cparasitic c=5f
XCw4 d2 vss cparasitic c=5f
XCw5 d1 vss cparasitic c=5f
XCw6 d0 vss cparasitic c=5f
XCw7 h1 vss cparasitic c=2f
XCw8 h2 vss cparasitic c=2f
XCw9 h3 vss cparasitic c=2f
XCw10 n4 vss cparasitic c=2f
XCw11 n3 vss cparasitic c=2f
XCw12 n2 vss cparasitic c=2f
XCw13 n1 vss cparasitic c=2f
XCw14 n0 vss cparasitic c=2f
XCw15 a0 vss cparasitic c=2f
XCw16 x0 vss cparasitic c=2f
XCw17 o0 vss cparasitic c=2f
XCw18 a1 vss cparasitic c=2f
XCw19 x1 vss cparasitic c=2f
XCw20 o1 vss cparasitic c=2f
XCw21 a2 vss cparasitic c=2f
XCw22 x2 vss cparasitic c=2f
XCw23 o2 vss cparasitic c=2f
XCw24 a3 vss cparasitic c=2f
XCw25 x3 vss cparasitic c=2f
XCw26 o3 vss cparasitic c=2f
XCw27 a4 vss cparasitic c=2f
XCw28 x4 vss cparasitic c=2f
XCw29 o4 vss cparasitic c=2f
XCw30 ta1 vss cparasitic c=2f
XCw31 ta2 vss cparasitic c=2f
XCw32 ta3 vss cparasitic c=2f
XCw33 tb1 vss cparasitic c=2f
XCw34 tb2 vss cparasitic c=2f
XCw35 tb3 vss cparasitic c=2f
XCw36 dump vss cparasitic c=2f
XCw37 p1 vss cparasitic c=2f
XCw38 p2 vss cparasitic c=2f
XCw39 p3 vss cparasitic c=2f
XCw40 p4 vss cparasitic c=2f
XCw41 p5 vss cparasitic c=2f
XCw42 p6 vss cparasitic c=2f
XCw43 p7 vss cparasitic c=2f
XCw44 p8 vss cparasitic c=2f
XCw45 pp vss cparasitic c=2f
XCw46 pa vss cparasitic c=2f
XCw47 pb vss cparasitic c=2f
XCw48 d0b vss cparasitic c=2f
XCw49 d1b vss cparasitic c=2f
XCw50 d2b vss cparasitic c=2f
XCw51 d3b vss cparasitic c=2f
XCw52 d4b vss cparasitic c=2f
.ends trim_dac
