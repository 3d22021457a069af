.subckt tracker vdd vss vlog vmean fb tie vbp vbpc vbn

* TAIL
XPT1 tail1 vbp vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1          ; 19 bias units in series give 0.32 nA for 2 ms on 10 pF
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
XPT13 tail13 vbp tail12 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT14 tail14 vbp tail13 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT15 tail15 vbp tail14 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT16 tail16 vbp tail15 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT17 tail17 vbp tail16 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT18 tail18 vbp tail17 vdd sg13_lv_pmos w=0.5u l=10u ng=1
XPT19 tail vbp tail18 vdd sg13_lv_pmos w=0.5u l=10u ng=1

* INPUT PAIR, WELL AT THE TAIL
XPA down vlog tail tail sg13_lv_pmos w=4u l=4u ng=1            ; PMOS so vlog can sit near 45 mV
XPB up fb tail tail sg13_lv_pmos w=4u l=4u ng=1

* OUTPUT MIRRORS
* Both NMOS diodes sit in the same partly saturated state when fast and hot,
* so most of their error is common to both paths.
XNA1 down down down1 vss sg13_lv_nmos w=0.5u l=10u ng=1        ; L = 100 um leaks under a third of the tail at VGS = 0 when hot
XNA2 down1 down down2 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNA3 down2 down down3 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNA4 down3 down down4 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNA5 down4 down down5 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNA6 down5 down down6 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNA7 down6 down down7 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNA8 down7 down down8 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNA9 down8 down down9 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNA10 down9 down vss vss sg13_lv_nmos w=0.5u l=10u ng=1
XNAO1 vmean down down_out1 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNAO2 down_out1 down down_out2 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNAO3 down_out2 down down_out3 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNAO4 down_out3 down down_out4 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNAO5 down_out4 down down_out5 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNAO6 down_out5 down down_out6 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNAO7 down_out6 down down_out7 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNAO8 down_out7 down down_out8 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNAO9 down_out8 down down_out9 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNAO10 down_out9 down vss vss sg13_lv_nmos w=0.5u l=10u ng=1
XNB1 up up up1 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNB2 up1 up up2 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNB3 up2 up up3 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNB4 up3 up up4 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNB5 up4 up up5 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNB6 up5 up up6 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNB7 up6 up up7 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNB8 up7 up up8 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNB9 up8 up up9 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNB10 up9 up vss vss sg13_lv_nmos w=0.5u l=10u ng=1
XNBO1 pull_up up up_out1 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNBO2 up_out1 up up_out2 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNBO3 up_out2 up up_out3 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNBO4 up_out3 up up_out4 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNBO5 up_out4 up up_out5 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNBO6 up_out5 up up_out6 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNBO7 up_out6 up up_out7 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNBO8 up_out7 up up_out8 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNBO9 up_out8 up up_out9 vss sg13_lv_nmos w=0.5u l=10u ng=1
XNBO10 up_out9 up vss vss sg13_lv_nmos w=0.5u l=10u ng=1
XPM pull_up pull_up vdd vdd sg13_lv_pmos w=1u l=10u ng=1
XPO vmean pull_up vdd vdd sg13_lv_pmos w=1u l=10u ng=1

* HOLD CAPACITOR
XC vmean vss cap_cmim w=81.6u l=81.6u                          ; 10 pF

* TIE SWITCH
* Thick oxide on purpose. A thin-oxide NMOS with its gate at vdd draws about
* 3 nA/um2 of gate current into vlog at 70 C, more than the hold amplifier can sink.
XMT vlog tie vmean vss sg13_hv_nmos w=1u l=1u ng=1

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
XCw21 tail13 vss cparasitic c=2f
XCw22 tail14 vss cparasitic c=2f
XCw23 tail15 vss cparasitic c=2f
XCw24 tail16 vss cparasitic c=2f
XCw25 tail17 vss cparasitic c=2f
XCw26 tail18 vss cparasitic c=2f
XCw27 tail vss cparasitic c=2f
XCw28 down vss cparasitic c=2f
XCw29 up vss cparasitic c=2f
XCw30 pull_up vss cparasitic c=2f
XCw31 down1 vss cparasitic c=2f
XCw32 down2 vss cparasitic c=2f
XCw33 down3 vss cparasitic c=2f
XCw34 down4 vss cparasitic c=2f
XCw35 down5 vss cparasitic c=2f
XCw36 down6 vss cparasitic c=2f
XCw37 down7 vss cparasitic c=2f
XCw38 down8 vss cparasitic c=2f
XCw39 down9 vss cparasitic c=2f
XCw40 down_out1 vss cparasitic c=2f
XCw41 down_out2 vss cparasitic c=2f
XCw42 down_out3 vss cparasitic c=2f
XCw43 down_out4 vss cparasitic c=2f
XCw44 down_out5 vss cparasitic c=2f
XCw45 down_out6 vss cparasitic c=2f
XCw46 down_out7 vss cparasitic c=2f
XCw47 down_out8 vss cparasitic c=2f
XCw48 down_out9 vss cparasitic c=2f
XCw49 up1 vss cparasitic c=2f
XCw50 up2 vss cparasitic c=2f
XCw51 up3 vss cparasitic c=2f
XCw52 up4 vss cparasitic c=2f
XCw53 up5 vss cparasitic c=2f
XCw54 up6 vss cparasitic c=2f
XCw55 up7 vss cparasitic c=2f
XCw56 up8 vss cparasitic c=2f
XCw57 up9 vss cparasitic c=2f
XCw58 up_out1 vss cparasitic c=2f
XCw59 up_out2 vss cparasitic c=2f
XCw60 up_out3 vss cparasitic c=2f
XCw61 up_out4 vss cparasitic c=2f
XCw62 up_out5 vss cparasitic c=2f
XCw63 up_out6 vss cparasitic c=2f
XCw64 up_out7 vss cparasitic c=2f
XCw65 up_out8 vss cparasitic c=2f
XCw66 up_out9 vss cparasitic c=2f
.ends tracker
