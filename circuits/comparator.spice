.subckt comparator vdd vss isum sense out hyst_en vbp vbpc vbn

* FIRST STAGE
XM1 vgn sense src vss sg13_lv_nmos w=0.5u l=10u ng=1     ; gain device, narrow so isum rests one VGS above src
XM2 src vss vss src sg13_lv_pmos w=1u l=10u ng=1         ; PMOS diode lifts isum so vgp stays above the level-shift sink
XM3 vgn vbp vs vdd sg13_lv_pmos w=1u l=10u ng=1          ; two bias units in series, 5 nA into the stage
XM4 vs vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
XCc vgn vss cap_cmim w=11u l=11u                          ; 0.18 pF dominant pole, crossover near 30 kHz below the isum pole

* CLASS AB LEVEL SHIFT
XM5 vgn vgn lsx vss sg13_lv_nmos w=2u l=2u ng=1          ; replica of the NMOS follower
XM6 lsx vgp vgp lsx sg13_lv_pmos w=4u l=1u ng=1          ; replica of the PMOS follower, well at its source
XM7A vgp vbn k1 vss sg13_lv_nmos w=0.5u l=10u ng=1   ; five NMOS units in series, about 2.4 nA sets the follower rest current
XM7B k1 vbn k2 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM7C k2 vbn k3 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM7D k3 vbn k4 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM7E k4 vbn vss vss sg13_lv_nmos w=0.5u l=10u ng=1

* FOLLOWERS
XM8 dn vgn isum vss sg13_lv_nmos w=2u l=2u ng=1           ; sources current into isum, short for low VGS at slow
XM9 dp vgp isum isum sg13_lv_pmos w=4u l=1u ng=1          ; sinks current from isum, well at isum

* OUTPUT MIRRORS
XM10 dn dn vdd vdd sg13_lv_pmos w=4u l=1u ng=1           ; wide and short to leave the NMOS follower 0.15 V at slow
XM14A dp dp m1 vss sg13_lv_nmos w=0.5u l=10u ng=1    ; four in series hold VGS near 4 UT when fast and hot
XM14B m1 dp m2 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM14C m2 dp m3 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM14D m3 dp vss vss sg13_lv_nmos w=0.5u l=10u ng=1

* DECISION BRANCH
* XM12 is the only cascode in the branch. The NMOS copy then sets the resistance at dec, 2 to
* 3 GOhm, so half an LSB moves dec by 0.1 to 0.2 V and the starved inverters supply the gain.
XM11 dc dn vdd vdd sg13_lv_pmos w=4u l=1u ng=1           ; copy of the NMOS follower current
XM12 dec vbpc dc vdd sg13_lv_pmos w=2u l=2u ng=1         ; cascode, keeps the PMOS side well above the NMOS copy's resistance
XM13 vss vbpc dec vdd sg13_lv_pmos w=2u l=1u ng=1        ; clamp keeps XM12 saturated, otherwise dc must discharge too
XM16A dec dp m6 vss sg13_lv_nmos w=0.5u l=10u ng=1   ; matched to XM14, drain on dec with no cascode
XM16B m6 dp m7 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM16C m7 dp m8 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM16D m8 dp vss vss sg13_lv_nmos w=0.5u l=10u ng=1

* STARVED INVERTERS
XM17 a1 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1          ; 10 nA limit while dec crosses slowly
XM18 n1 dec a1 vdd sg13_lv_pmos w=0.15u l=0.5u ng=1       ; small gate on dec
* XM19 is thick oxide, because an lv switch trips near 0.19 V when fast, too close to the
* NMOS copy's 4 UT. Its threshold holds the trip at 0.37 V there, and it draws no tunnelling
* current from dec. The width keeps the slow trip at 0.57 V, below the cascode's edge.
XM19 n1 dec a3 vss sg13_hv_nmos w=2u l=0.45u ng=1
XM20 a3 vbn vss vss sg13_lv_nmos w=1u l=10u ng=1          ; twice XM17, so XM17 alone sets the current and a3 stays low
XM21 b1 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
XM22 n2 n1 b1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XM23 n2 n1 b3 vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XM24 b3 vbn vss vss sg13_lv_nmos w=0.5u l=10u ng=1

* OUTPUT
XM25 out n2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1       ; n2 arrives rail to rail, so no crossover current at rest
XM26 out n2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1

* HYSTERESIS SOURCE
XM27_1 p1 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1   ; twenty bias units in series, 0.5 nA
XM27_2 p2 vbp p1 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_3 p3 vbp p2 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_4 p4 vbp p3 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_5 p5 vbp p4 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_6 p6 vbp p5 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_7 p7 vbp p6 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_8 p8 vbp p7 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_9 p9 vbp p8 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_10 p10 vbp p9 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_11 p11 vbp p10 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_12 p12 vbp p11 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_13 p13 vbp p12 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_14 p14 vbp p13 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_15 p15 vbp p14 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_16 p16 vbp p15 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_17 p17 vbp p16 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_18 p18 vbp p17 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_19 p19 vbp p18 vdd sg13_lv_pmos w=1u l=10u ng=1
XM27_20 h1 vbp p19 vdd sg13_lv_pmos w=1u l=10u ng=1

* HYSTERESIS SINK
XM28_1 h2 vbn q1 vss sg13_lv_nmos w=0.5u l=10u ng=1   ; 24 NMOS units in series, 0.5 nA
XM28_2 q1 vbn q2 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_3 q2 vbn q3 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_4 q3 vbn q4 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_5 q4 vbn q5 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_6 q5 vbn q6 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_7 q6 vbn q7 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_8 q7 vbn q8 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_9 q8 vbn q9 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_10 q9 vbn q10 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_11 q10 vbn q11 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_12 q11 vbn q12 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_13 q12 vbn q13 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_14 q13 vbn q14 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_15 q14 vbn q15 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_16 q15 vbn q16 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_17 q16 vbn q17 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_18 q17 vbn q18 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_19 q18 vbn q19 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_20 q19 vbn q20 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_21 q20 vbn q21 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_22 q21 vbn q22 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_23 q22 vbn q23 vss sg13_lv_nmos w=0.5u l=10u ng=1
XM28_24 q23 vbn vss vss sg13_lv_nmos w=0.5u l=10u ng=1

* HYSTERESIS CONTROL
XM29 hoff hyst_en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XM30 hoff hyst_en vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XM31 g1 out vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1        ; g1 = NAND(out, hyst_en)
XM32 g1 hyst_en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XM33 g1 out g3 vss sg13_lv_nmos w=0.15u l=1u ng=1
XM34 g3 hyst_en vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XM35 g2 out g5 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1         ; g2 = NOR(out, hoff)
XM36 g5 hoff vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XM37 g2 out vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XM38 g2 hoff vss vss sg13_lv_nmos w=0.15u l=1u ng=1

* HYSTERESIS STEERING
* Both currents act on the mirror diodes, never on isum or dec. A switched current on either node
* closes a second positive loop around a high-impedance node and stalled the transient solver.
* XM39 and XM42 are minimum size. Their channel charge, dumped on the mirror diodes as they switch,
* kicks dec by tens of millivolts against the new state, which made out chatter at the trip once
* the thick-oxide inverter switch had lowered the first inverter's gain.
XM39 dp g1 h1 vdd sg13_lv_pmos w=0.3u l=0.3u ng=1         ; out high: 0.5 nA more sink at dec, trip moves to -0.5 nA
XM40 vss out h1 vdd sg13_lv_pmos w=1u l=0.5u ng=1         ; dumped while out is low
XM41 vss hyst_en h1 vdd sg13_lv_pmos w=1u l=0.5u ng=1       ; dumped while hysteresis is off
XM42 dn g2 h2 vss sg13_lv_nmos w=0.3u l=0.3u ng=1         ; out low: 0.5 nA more source at dec, trip moves to +0.5 nA
XM43 vdd out h2 vss sg13_lv_nmos w=1u l=0.5u ng=1         ; dumped to vdd while out is high
XM44 vdd hoff h2 vss sg13_lv_nmos w=1u l=0.5u ng=1    ; dumped while hysteresis is off
XCg1 g1 vss cap_cmim w=4u l=4u                            ; 24 fF slows the steering edge, so the charge that XM39's gate
XCg2 g2 vss cap_cmim w=4u l=4u                            ; overlap puts on the mirror diode arrives over nanoseconds, not a kick

* WIRE LOADS
XCw1 isum vss cparasitic c=5f
XCw2 sense vss cparasitic c=5f
XCw3 out vss cparasitic c=5f
XCw4 hyst_en vss cparasitic c=5f
XCw5 vgn vss cparasitic c=2f
XCw6 src vss cparasitic c=2f
XCw7 vs vss cparasitic c=2f
XCw8 lsx vss cparasitic c=2f
XCw9 vgp vss cparasitic c=2f
XCw10 k1 vss cparasitic c=2f
XCw11 k2 vss cparasitic c=2f
XCw12 k3 vss cparasitic c=2f
XCw13 k4 vss cparasitic c=2f
XCw14 dn vss cparasitic c=2f
XCw15 dp vss cparasitic c=2f
XCw16 dc vss cparasitic c=2f
XCw17 dec vss cparasitic c=2f
XCw18 m1 vss cparasitic c=2f
XCw19 m2 vss cparasitic c=2f
XCw20 m3 vss cparasitic c=2f
XCw22 m6 vss cparasitic c=2f
XCw23 m7 vss cparasitic c=2f
XCw24 m8 vss cparasitic c=2f
XCw25 a1 vss cparasitic c=2f
XCw26 n1 vss cparasitic c=2f
XCw27 a3 vss cparasitic c=2f
XCw28 b1 vss cparasitic c=2f
XCw29 n2 vss cparasitic c=2f
XCw30 b3 vss cparasitic c=2f
XCw31 p1 vss cparasitic c=2f
XCw32 p2 vss cparasitic c=2f
XCw33 p3 vss cparasitic c=2f
XCw34 p4 vss cparasitic c=2f
XCw35 p5 vss cparasitic c=2f
XCw36 p6 vss cparasitic c=2f
XCw37 p7 vss cparasitic c=2f
XCw38 p8 vss cparasitic c=2f
XCw39 p9 vss cparasitic c=2f
XCw40 p10 vss cparasitic c=2f
XCw41 p11 vss cparasitic c=2f
XCw42 p12 vss cparasitic c=2f
XCw43 p13 vss cparasitic c=2f
XCw44 p14 vss cparasitic c=2f
XCw45 p15 vss cparasitic c=2f
XCw46 p16 vss cparasitic c=2f
XCw47 p17 vss cparasitic c=2f
XCw48 p18 vss cparasitic c=2f
XCw49 p19 vss cparasitic c=2f
XCw50 h1 vss cparasitic c=2f
XCw51 h2 vss cparasitic c=2f
XCw52 q1 vss cparasitic c=2f
XCw53 q2 vss cparasitic c=2f
XCw54 q3 vss cparasitic c=2f
XCw55 q4 vss cparasitic c=2f
XCw56 q5 vss cparasitic c=2f
XCw57 q6 vss cparasitic c=2f
XCw58 q7 vss cparasitic c=2f
XCw59 q8 vss cparasitic c=2f
XCw60 q9 vss cparasitic c=2f
XCw61 q10 vss cparasitic c=2f
XCw62 q11 vss cparasitic c=2f
XCw63 q12 vss cparasitic c=2f
XCw64 q13 vss cparasitic c=2f
XCw65 q14 vss cparasitic c=2f
XCw66 q15 vss cparasitic c=2f
XCw67 q16 vss cparasitic c=2f
XCw68 q17 vss cparasitic c=2f
XCw69 q18 vss cparasitic c=2f
XCw70 q19 vss cparasitic c=2f
XCw71 q20 vss cparasitic c=2f
XCw72 q21 vss cparasitic c=2f
XCw73 q22 vss cparasitic c=2f
XCw74 q23 vss cparasitic c=2f
XCw75 hoff vss cparasitic c=2f
XCw76 g1 vss cparasitic c=2f
XCw77 g3 vss cparasitic c=2f
XCw78 g2 vss cparasitic c=2f
XCw79 g5 vss cparasitic c=2f
.ends comparator
