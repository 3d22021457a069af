.subckt tracker vdd vss vlog vmean fb tie vbp vbpc vbn
* 36 devices: 35 transistors and the hold capacitor

* TAIL
XPT1 tail1 vbp vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1          ; 13 bias units in series give about 0.46 nA at tt, 2 ms on 10 pF
XPT2 tail2 vbp tail1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT3 tail3 vbp tail2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT4 tail4 vbp tail3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT5 tail5 vbp tail4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT6 tail6 vbp tail5 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT7 tail7 vbp tail6 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT8 tail8 vbp tail7 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT9 tail9 vbp tail8 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT10 tail10 vbp tail9 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT11 tail11 vbp tail10 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT12 tail12 vbp tail11 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT13 tail vbp tail12 vdd sg13_lv_pmos w=0.5u l=10u ng=1

* TIE BOOST
* While the tie is closed the loop must bring the capacitor from 0 V at power-up to one
* follower VGS above vlog before the search ends. The 0.46 nA tail slews it at 46 mV/ms,
* about 7 ms for 0.32 V, so a second tail of two bias units joins it while the tie is closed.
XPK boost vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1            ; two bias units, about 10 nA, 1 V/ms on 10 pF
XPS tail tie_n boost vdd sg13_lv_pmos w=0.5u l=1u ng=1          ; off with its gate at vdd; its leak only adds to the tail

* INPUT PAIR, WELL AT THE TAIL
* Thick oxide sets the tail about 0.25 V above vlog when fast and hot, which leaves
* 4 UT across both the pair and the mirror with vlog at 45 mV. Each side is one
* device because a stacked pair made the operating point fail to converge at slow.
XPA mirror vlog tail tail sg13_hv_pmos w=20u l=10u ng=1        ; 200 um2 for matching
XPB hold sense tail tail sg13_hv_pmos w=20u l=10u ng=1

* MIRROR
* An lv NMOS of L = 10 um leaks about 1 nA at VGS = 0 when fast and hot, so a diode
* at 0.2 nA would sit near 0 V. The thick-oxide diode sits near 0.15 V there.
XND1 mirror mirror mirror_mid vss sg13_hv_nmos w=40u l=10u ng=1 ; 800 um2 a side for matching
XND2 mirror_mid mirror vss vss sg13_hv_nmos w=40u l=10u ng=1
XNO1 hold mirror hold_mid vss sg13_hv_nmos w=40u l=10u ng=1
XNO2 hold_mid mirror vss vss sg13_hv_nmos w=40u l=10u ng=1

* HOLD CAPACITOR
XC hold vss cap_cmim w=81.6u l=81.6u                           ; 10 pF

* OUTPUT FOLLOWER
* hold sits one follower VGS above vmean, so the mirror output keeps 4 UT when fast
* with vmean at 45 mV. The sink then has only vmean across it. It biases the follower
* inside the loop, so its state reaches the offset divided by the loop gain.
XNF1 vdd hold follow1 vss sg13_lv_nmos w=0.5u l=10u ng=1       ; L = 40 um for about 0.1 V of VGS when fast
XNF2 follow1 hold follow2 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNF3 follow2 hold follow3 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNF4 follow3 hold drive vss sg13_lv_nmos w=0.5u l=10u ng=1
XNS1 drive vbn sink1 vss sg13_lv_nmos w=0.5u l=10u ng=1        ; four bias units give 2.5 nA
XNS2 sink1 vbn sink2 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNS3 sink2 vbn sink3 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNS4 sink3 vbn vss vss sg13_lv_nmos w=0.5u l=10u ng=1

* TIE SWITCH
* Thick oxide on purpose. A thin-oxide NMOS with its gate at vdd draws about
* 3 nA/um2 of gate current into vlog at 70 C, more than the hold amplifier can sink.
XMT vlog tie vmean vss sg13_hv_nmos w=1u l=1u ng=1

* FOLLOWER RELEASE
* While the tie is closed the follower is taken off vmean and the pair senses the
* follower output, so the loop keeps its own capacitor settled. Otherwise the follower
* would drive vlog through the tie.
XMS drive tie_n vmean vss sg13_hv_nmos w=1u l=1u ng=1
XMA fb tie_n sense vss sg13_hv_nmos w=1u l=1u ng=1
XMB drive tie sense vss sg13_hv_nmos w=1u l=1u ng=1
XPI tie_n tie vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1
XNI tie_n tie vss vss sg13_hv_nmos w=0.5u l=1u ng=1

* WIRE LOADS
XCw1 vdd vss cparasitic c=5f
XCw2 vlog vss cparasitic c=5f
XCw3 vmean vss cparasitic c=5f
XCw4 fb vss cparasitic c=5f
XCw5 tie vss cparasitic c=5f
XCw6 vbp vss cparasitic c=5f
XCw7 vbpc vss cparasitic c=5f
XCw8 vbn vss cparasitic c=5f
XCw9 tail1 vss cparasitic c=2f
XCw10 tail2 vss cparasitic c=2f
XCw11 tail3 vss cparasitic c=2f
XCw12 tail4 vss cparasitic c=2f
XCw13 tail5 vss cparasitic c=2f
XCw14 tail6 vss cparasitic c=2f
XCw15 tail7 vss cparasitic c=2f
XCw16 tail8 vss cparasitic c=2f
XCw17 tail9 vss cparasitic c=2f
XCw18 tail10 vss cparasitic c=2f
XCw19 tail11 vss cparasitic c=2f
XCw20 tail12 vss cparasitic c=2f
XCw21 tail vss cparasitic c=2f
XCw22 mirror vss cparasitic c=2f
XCw23 mirror_mid vss cparasitic c=2f
XCw24 hold vss cparasitic c=2f
XCw25 hold_mid vss cparasitic c=2f
XCw26 follow1 vss cparasitic c=2f
XCw27 follow2 vss cparasitic c=2f
XCw28 follow3 vss cparasitic c=2f
XCw29 drive vss cparasitic c=2f
XCw30 sink1 vss cparasitic c=2f
XCw31 sink2 vss cparasitic c=2f
XCw32 sink3 vss cparasitic c=2f
XCw33 sense vss cparasitic c=2f
XCw34 tie_n vss cparasitic c=2f
XCw35 boost vss cparasitic c=2f
.ends tracker
