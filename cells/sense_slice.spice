.subckt sense_trim_1 X EN NR VSS VDD
* Each unit is three MIMs in series, a third of the smallest MIM, so the integrating nodes stay small.
* An off unit floats from X through M, and the SAE reset puts M back at VDD every cycle, so it
* holds no charge and never clamps below VSS. Both devices at M scale with the weight, so the
* junctions that load a floating unit keep the bits binary.
XCA0 X H0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB0 H0 G0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC0 G0 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS M EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one 0.42 um finger a unit
XO M EN NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one 0.42 um finger a unit, joins an off unit to the reset
.ends sense_trim_1

.subckt sense_trim_2 X EN NR VSS VDD
XCA0 X H0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB0 H0 G0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC0 G0 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA1 X H1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB1 H1 G1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC1 G1 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS M EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ 2 fingers of 0.42 um, one a unit
XO M EN NR VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ 2 fingers of 0.42 um, one a unit, joins an off unit to the reset
.ends sense_trim_2

.subckt sense_trim_4 X EN NR VSS VDD
XCA0 X H0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB0 H0 G0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC0 G0 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA1 X H1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB1 H1 G1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC1 G1 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA2 X H2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB2 H2 G2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC2 G2 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA3 X H3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB3 H3 G3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC3 G3 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS M EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68 $ 4 fingers of 0.42 um, one a unit
XO M EN NR VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68 $ 4 fingers of 0.42 um, one a unit, joins an off unit to the reset
.ends sense_trim_4

.subckt sense_trim_8 X EN NR VSS VDD
XCA0 X H0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB0 H0 G0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC0 G0 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA1 X H1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB1 H1 G1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC1 G1 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA2 X H2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB2 H2 G2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC2 G2 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA3 X H3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB3 H3 G3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC3 G3 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4 X H4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB4 H4 G4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC4 G4 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5 X H5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB5 H5 G5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC5 G5 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6 X H6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB6 H6 G6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC6 G6 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA7 X H7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB7 H7 G7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC7 G7 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS M EN VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36 $ 8 fingers of 0.42 um, one a unit
XO M EN NR VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36 $ 8 fingers of 0.42 um, one a unit, joins an off unit to the reset
.ends sense_trim_8

.subckt sense_trim_16 X EN NR VSS VDD
XCA0 X H0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB0 H0 G0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC0 G0 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA1 X H1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB1 H1 G1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC1 G1 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA2 X H2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB2 H2 G2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC2 G2 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA3 X H3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB3 H3 G3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC3 G3 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4 X H4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB4 H4 G4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC4 G4 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5 X H5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB5 H5 G5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC5 G5 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6 X H6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB6 H6 G6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC6 G6 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA7 X H7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB7 H7 G7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC7 G7 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA8 X H8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB8 H8 G8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC8 G8 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA9 X H9 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB9 H9 G9 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC9 G9 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA10 X H10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB10 H10 G10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC10 G10 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA11 X H11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB11 H11 G11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC11 G11 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA12 X H12 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB12 H12 G12 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC12 G12 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA13 X H13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB13 H13 G13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC13 G13 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA14 X H14 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB14 H14 G14 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC14 G14 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA15 X H15 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB15 H15 G15 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC15 G15 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS M EN VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.949 as=1.949 pd=22.72 ps=22.72 $ 16 fingers of 0.42 um, one a unit
XO M EN NR VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=16 ad=1.949 as=1.949 pd=22.72 ps=22.72 $ 16 fingers of 0.42 um, one a unit, joins an off unit to the reset
.ends sense_trim_16

.subckt sense_trim_32 X EN NR VSS VDD
XCA0 X H0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB0 H0 G0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC0 G0 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA1 X H1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB1 H1 G1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC1 G1 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA2 X H2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB2 H2 G2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC2 G2 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA3 X H3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB3 H3 G3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC3 G3 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA4 X H4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB4 H4 G4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC4 G4 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA5 X H5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB5 H5 G5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC5 G5 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA6 X H6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB6 H6 G6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC6 G6 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA7 X H7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB7 H7 G7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC7 G7 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA8 X H8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB8 H8 G8 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC8 G8 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA9 X H9 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB9 H9 G9 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC9 G9 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA10 X H10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB10 H10 G10 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC10 G10 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA11 X H11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB11 H11 G11 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC11 G11 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA12 X H12 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB12 H12 G12 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC12 G12 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA13 X H13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB13 H13 G13 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC13 G13 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA14 X H14 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB14 H14 G14 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC14 G14 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA15 X H15 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB15 H15 G15 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC15 G15 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA16 X H16 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB16 H16 G16 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC16 G16 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA17 X H17 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB17 H17 G17 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC17 G17 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA18 X H18 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB18 H18 G18 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC18 G18 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA19 X H19 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB19 H19 G19 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC19 G19 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA20 X H20 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB20 H20 G20 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC20 G20 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA21 X H21 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB21 H21 G21 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC21 G21 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA22 X H22 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB22 H22 G22 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC22 G22 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA23 X H23 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB23 H23 G23 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC23 G23 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA24 X H24 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB24 H24 G24 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC24 G24 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA25 X H25 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB25 H25 G25 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC25 G25 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA26 X H26 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB26 H26 G26 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC26 G26 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA27 X H27 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB27 H27 G27 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC27 G27 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA28 X H28 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB28 H28 G28 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC28 G28 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA29 X H29 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB29 H29 G29 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC29 G29 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA30 X H30 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB30 H30 G30 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC30 G30 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA31 X H31 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB31 H31 G31 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC31 G31 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS M EN VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44 $ 32 fingers of 0.42 um, one a unit
XO M EN NR VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=32 ad=3.898 as=3.898 pd=45.44 ps=45.44 $ 32 fingers of 0.42 um, one a unit, joins an off unit to the reset
.ends sense_trim_32

.subckt sense_slice RBL VREF PCHB CALB THB SAE T0 T1 T2 T3 T4 T5 Q VDD VSS

* BITLINE
XPCH RBL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles the bitline to a millivolt within the low phase at the slow corner
XCAL RBL CALB VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same device as the precharge, so the RBL sees the same turn-off charge
* The bitline is padded so the latch's gate charge is a small share of each floating input. Its
* fan-out from the array to the sense row carries about 20 fF, so the pad makes up the rest.
XCPAD RBL VSS sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9

* THRESHOLD
XTHS TH THB VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the precharge device on the other input
XTHD TH VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off, copies the calibration device's drain on the RBL
XTR TH VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.9488 as=1.008 pd=22.72 ps=11.52 $ off, one finger for each read stack drain on the RBL
* MIM for the bitline's pad and its 139 um of column and fan-out
XCTH TH VSS sky130_fd_pr__cap_mim_m3_1 w=6.13 l=6.13

* STRONGARM LATCH
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ sets the pair's current, a 0.25 ns decision at typical
XINR XR RBL TAIL VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 2 fingers of 1.75 um, the overdrive sets the trim span against the step
XINT XT TH TAIL VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=2 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 2 fingers of 1.75 um, the overdrive sets the trim span against the step
XNR OUTR OUTT XR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
XNT OUTT OUTR XT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
XPR OUTR OUTT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
XPT OUTT OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
XRXR XR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ resets the node within the cycle; 1 um still trims at ss_cold and 0.64 um breaks the 31 to 32 carry there, so 1.5 um leaves room for the drawn node's wiring
XRXT XT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ resets the node within the cycle; 1 um still trims at ss_cold and 0.64 um breaks the 31 to 32 carry there, so 1.5 um leaves room for the drawn node's wiring
* The tail is reset too. Left floating, it charges through the pair for nanoseconds after each
* decision and drags both inputs while their switches try to restore them.
XRTAIL TAIL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the pair off while SAE is low; 0.42 um still trims at ss_cold, so twice that
XROUTR OUTR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output reset, minimum, since an output carries a few fF
XROUTT OUTT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output reset, minimum, since an output carries a few fF

* TRIM SWITCH DRIVERS
* Each driver is sized with its bit's weight. The switches couple every decision's swing onto their
* gate lines, and a line that bounces more per unit than its neighbours bends the trim at its carry.
XD0N1 T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit a side, a minimum device at twice the length for half the weight
XD0P1 T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1 unit a side, a minimum device at twice the length for half the weight
XD0N2 T0D T0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit a side, a minimum device at twice the length for half the weight
XD0P2 T0D T0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1 unit a side, a minimum device at twice the length for half the weight
XD1N1 T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 units a side, sized with the bit's weight
XD1P1 T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 units a side, sized with the bit's weight
XD1N2 T1D T1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 units a side, sized with the bit's weight
XD1P2 T1D T1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 units a side, sized with the bit's weight
XD2N1 T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 4 units a side, sized with the bit's weight
XD2P1 T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 units a side, sized with the bit's weight
XD2N2 T2D T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 4 units a side, sized with the bit's weight
XD2P2 T2D T2B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 units a side, sized with the bit's weight
XD3N1 T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 8 units a side, sized with the bit's weight
XD3P1 T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8 units a side, sized with the bit's weight
XD3N2 T3D T3B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 8 units a side, sized with the bit's weight
XD3P2 T3D T3B VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8 units a side, sized with the bit's weight
XD4N1 T4B T4 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 16 units a side, sized with the bit's weight
XD4P1 T4B T4 VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 16 units a side, sized with the bit's weight
XD4N2 T4D T4B VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 16 units a side, sized with the bit's weight
XD4P2 T4D T4B VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 16 units a side, sized with the bit's weight
XD5N1 T5B T5 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 32 units a side, sized with the bit's weight
XD5P1 T5B T5 VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 $ 32 units a side, sized with the bit's weight
XD5N2 T5D T5B VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 32 units a side, sized with the bit's weight
XD5P2 T5D T5B VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 $ 32 units a side, sized with the bit's weight

* TRIM BANK
* A set bit connects its units on the RBL side, a clear bit those on the threshold side.
XNRR NRR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off units' reset, 1 um so the whole bank is back at VDD within the cycle at sf_cold
XNRT NRT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off units' reset, 1 um so the whole bank is back at VDD within the cycle at sf_cold
XBR0 XR T0D NRR VSS VDD sense_trim_1
XBT0 XT T0B NRT VSS VDD sense_trim_1
XBR1 XR T1D NRR VSS VDD sense_trim_2
XBT1 XT T1B NRT VSS VDD sense_trim_2
XBR2 XR T2D NRR VSS VDD sense_trim_4
XBT2 XT T2B NRT VSS VDD sense_trim_4
XBR3 XR T3D NRR VSS VDD sense_trim_8
XBT3 XT T3B NRT VSS VDD sense_trim_8
XBR4 XR T4D NRR VSS VDD sense_trim_16
XBT4 XT T4B NRT VSS VDD sense_trim_16
XBR5 XR T5D NRR VSS VDD sense_trim_32
XBT5 XT T5B NRT VSS VDD sense_trim_32

* OUTPUT LATCH
* Inverters keep the latch's state off the StrongARM outputs, so the last decision loads neither side.
XOUTRN OUTRB OUTR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the latch output
XOUTRP OUTRB OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the latch output
XOUTTN OUTTB OUTT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the latch output
XOUTTP OUTTB OUTT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the latch output
XSN1 QS OUTRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR latch, OUTR falling clears QS
XSN2 QS QSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR latch
XSP1 SA OUTRB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.4872 pd=1.98 ps=3.94 $ NOR latch, two in series set the rising edge
XSP2 QS QSB SA VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.252 pd=3.94 ps=1.98 $ NOR latch, two in series set the rising edge
XRN1 QSB OUTTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR latch, OUTT falling clears QSB
XRN2 QSB QS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR latch
XRP1 RA OUTTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.4872 pd=1.98 ps=3.94 $ NOR latch, two in series set the rising edge
XRP2 QSB QS RA VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.252 pd=3.94 ps=1.98 $ NOR latch, two in series set the rising edge

* Q BUFFER
XQN Q QSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 10 fF of output wire
XQP Q QSB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives 10 fF of output wire
XQDN QD QS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy, loads QS as Q loads QSB
XQDP QD QS VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ dummy, loads QS as Q loads QSB
.ends sense_slice
