.subckt conveyor vdd vss ienv xsense drain drain_sense vlog vmean i1 i2 vbp vbpc vbn

* LOG DEVICE, I1 COPY AND I2 TRANSISTOR
XML1 drain vlog log_mid1 vss sg13_lv_nmos w=2u l=10u ng=1  ; W/L 0.1 keeps 4 nA above VGS = 0 when fast and hot
XML2 log_mid1 vlog vss vss sg13_lv_nmos w=2u l=10u ng=1        ; two in series for L = 20 um
XMA1 i1 vlog copy_mid1 vss sg13_lv_nmos w=2u l=10u ng=1        ; same size as the log device
XMA2 copy_mid1 vlog vss vss sg13_lv_nmos w=2u l=10u ng=1
XMB1 i2 vmean mean_mid1 vss sg13_lv_nmos w=2u l=10u ng=1       ; same size as the log device
XMB2 mean_mid1 vmean vss vss sg13_lv_nmos w=2u l=10u ng=1

* INPUT CASCODE
XMC drain cascode_gate ienv vdd sg13_lv_pmos w=20u l=1u ng=1 ; well at vdd, so the input sees I/UT and no well leakage

* REGULATING AMPLIFIER
XPT1 reg_tail1 vbp vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1      ; five bias units in series give about 1.2 nA
XPT2 reg_tail2 vbp reg_tail1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT3 reg_tail3 vbp reg_tail2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT4 reg_tail4 vbp reg_tail3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT5 reg_tail vbp reg_tail4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPX cascode_gate xsense reg_tail reg_tail sg13_lv_pmos w=10u l=1u ng=1 ; 1600 times the reference side, so the input sits 7 nUT above input_ref
XPR1 reg_ref1 input_ref reg_tail reg_tail sg13_lv_pmos w=0.5u l=10u ng=1 ; W/L 1/160
XPR2 reg_ref2 input_ref reg_ref1 reg_tail sg13_lv_pmos w=0.5u l=10u ng=1
XPR3 reg_ref3 input_ref reg_ref2 reg_tail sg13_lv_pmos w=0.5u l=10u ng=1
XPR4 reg_ref4 input_ref reg_ref3 reg_tail sg13_lv_pmos w=0.5u l=10u ng=1
XPR5 reg_ref5 input_ref reg_ref4 reg_tail sg13_lv_pmos w=0.5u l=10u ng=1
XPR6 reg_ref6 input_ref reg_ref5 reg_tail sg13_lv_pmos w=0.5u l=10u ng=1
XPR7 reg_ref7 input_ref reg_ref6 reg_tail sg13_lv_pmos w=0.5u l=10u ng=1
XPR8 reg_mirror input_ref reg_ref7 reg_tail sg13_lv_pmos w=0.5u l=10u ng=1
XND1 reg_mirror reg_mirror reg_diode1 vss sg13_lv_nmos w=0.15u l=10u ng=1 ; L = 20 um keeps the hot leakage under the tail current
XND2 reg_diode1 reg_mirror vss vss sg13_lv_nmos w=0.15u l=10u ng=1
XNO1 cascode_gate reg_mirror reg_out1 vss sg13_lv_nmos w=0.15u l=10u ng=1
XNO2 reg_out1 reg_mirror vss vss sg13_lv_nmos w=0.15u l=10u ng=1
XCG cascode_gate vss cap_cmim w=15u l=15u                      ; 0.34 pF puts the crossover near 5 kHz, below the input pole at 4 nA

* INPUT REFERENCE
XPS1 ref_source1 vbp vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1   ; narrow units run hotter when fast, which lifts the reference there
XPS2 ref_source2 vbp ref_source1 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPS3 input_ref vbp ref_source2 vdd sg13_lv_pmos w=0.15u l=10u ng=1
XPD1 ref_diode1 vss input_ref input_ref sg13_lv_pmos w=0.5u l=10u ng=1 ; PMOS diode tracks the cascode threshold
XPD2 ref_diode2 vss ref_diode1 input_ref sg13_lv_pmos w=0.5u l=10u ng=1
XPD3 ref_diode3 vss ref_diode2 input_ref sg13_lv_pmos w=0.5u l=10u ng=1
XPD4 ref_diode4 vss ref_diode3 input_ref sg13_lv_pmos w=0.5u l=10u ng=1
XPD5 ref_diode5 vss ref_diode4 input_ref sg13_lv_pmos w=0.5u l=10u ng=1
XPD6 vss vss ref_diode5 input_ref sg13_lv_pmos w=0.5u l=10u ng=1

* DRAIN HOLD AMPLIFIER
* Holds drain near 0.2 V (about 6.7 nUT) by driving vlog, so the log device stays
* saturated at 4 nA when fast and hot, where its gate sits near 45 mV.
XQT1 hold_tail1 vbp vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1     ; ten bias units in series give about 0.6 nA
XQT2 hold_tail2 vbp hold_tail1 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XQT3 hold_tail3 vbp hold_tail2 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XQT4 hold_tail4 vbp hold_tail3 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XQT5 hold_tail5 vbp hold_tail4 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XQT6 hold_tail6 vbp hold_tail5 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XQT7 hold_tail7 vbp hold_tail6 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XQT8 hold_tail8 vbp hold_tail7 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XQT9 hold_tail9 vbp hold_tail8 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XQT10 hold_tail vbp hold_tail9 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XQA hold_a drain_sense hold_tail hold_tail sg13_lv_pmos w=5u l=1u ng=1 ; 800 times the side whose gate is at vss
XQB1 hold_ref1 vss hold_tail hold_tail sg13_lv_pmos w=0.5u l=10u ng=1
XQB2 hold_ref2 vss hold_ref1 hold_tail sg13_lv_pmos w=0.5u l=10u ng=1
XQB3 hold_ref3 vss hold_ref2 hold_tail sg13_lv_pmos w=0.5u l=10u ng=1
XQB4 hold_ref4 vss hold_ref3 hold_tail sg13_lv_pmos w=0.5u l=10u ng=1
XQB5 hold_ref5 vss hold_ref4 hold_tail sg13_lv_pmos w=0.5u l=10u ng=1
XQB6 hold_ref6 vss hold_ref5 hold_tail sg13_lv_pmos w=0.5u l=10u ng=1
XQB7 hold_ref7 vss hold_ref6 hold_tail sg13_lv_pmos w=0.5u l=10u ng=1
XQB8 hold_b vss hold_ref7 hold_tail sg13_lv_pmos w=0.5u l=10u ng=1
XNA1 hold_a hold_a hold_a1 vss sg13_lv_nmos w=0.15u l=10u ng=1 ; L = 40 um keeps the hot leakage under half the tail
XNA2 hold_a1 hold_a hold_a2 vss sg13_lv_nmos w=0.15u l=10u ng=1
XNA3 hold_a2 hold_a hold_a3 vss sg13_lv_nmos w=0.15u l=10u ng=1
XNA4 hold_a3 hold_a vss vss sg13_lv_nmos w=0.15u l=10u ng=1
XNAO1 vlog hold_a hold_down1 vss sg13_lv_nmos w=0.15u l=10u ng=1
XNAO2 hold_down1 hold_a hold_down2 vss sg13_lv_nmos w=0.15u l=10u ng=1
XNAO3 hold_down2 hold_a hold_down3 vss sg13_lv_nmos w=0.15u l=10u ng=1
XNAO4 hold_down3 hold_a vss vss sg13_lv_nmos w=0.15u l=10u ng=1
XNB1 hold_b hold_b hold_b1 vss sg13_lv_nmos w=0.15u l=10u ng=1
XNB2 hold_b1 hold_b hold_b2 vss sg13_lv_nmos w=0.15u l=10u ng=1
XNB3 hold_b2 hold_b hold_b3 vss sg13_lv_nmos w=0.15u l=10u ng=1
XNB4 hold_b3 hold_b vss vss sg13_lv_nmos w=0.15u l=10u ng=1
XNBO1 hold_up hold_b hold_mirror1 vss sg13_lv_nmos w=0.15u l=10u ng=1
XNBO2 hold_mirror1 hold_b hold_mirror2 vss sg13_lv_nmos w=0.15u l=10u ng=1
XNBO3 hold_mirror2 hold_b hold_mirror3 vss sg13_lv_nmos w=0.15u l=10u ng=1
XNBO4 hold_mirror3 hold_b vss vss sg13_lv_nmos w=0.15u l=10u ng=1
XQP hold_up hold_up vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
XQO vlog hold_up vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1

* DIODE LOOP CAPACITOR
* Closes the diode loop at high frequency. 1.35 pF keeps 60 degrees in that loop
* while the tie switch puts the tracker capacitor on vlog.
XCC drain vlog cap_cmim w=30u l=30u
* Start-up: after power-up at 200 nA the drain sits 1.8 V up while the hold loop slews vlog at
* 0.2 V/ms; this follower lifts vlog until the log device takes the envelope. Thick oxide, off once
* the hold loop runs (3 pA at ff, 70 C with 0.15 V of VGS).
XMS vdd drain vlog vss sg13_hv_nmos w=0.3u l=2u ng=1   ; narrow and 2 um long for the least off current
.ends conveyor
