.subckt sense_trim_1 X EN VSS VDD
XC0 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS M EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one 0.42 um finger a unit, 2 kohm on 2.6 fF settles in picoseconds
* A unit that is off is shorted rather than left floating. A floating plate would carry the charge of
* its last use into the next decision and clamp below VSS, so the first decision after a code change
* would see a different bank than the reads that follow.
XO M EN X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one 0.42 um finger a unit, carries no current
.ends sense_trim_1

.subckt sense_trim_2 X EN VSS VDD
XC0 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS M EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ 2 fingers of 0.42 um, one a unit, so the parasitics scale with the weight
XO M EN X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ 2 fingers of 0.42 um, one a unit
.ends sense_trim_2

.subckt sense_trim_4 X EN VSS VDD
XC0 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS M EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68 $ 4 fingers of 0.42 um, one a unit, so the parasitics scale with the weight
XO M EN X VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=4 ad=0.4872 as=0.4872 pd=5.68 ps=5.68 $ 4 fingers of 0.42 um, one a unit
.ends sense_trim_4

.subckt sense_trim_8 X EN VSS VDD
XC0 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS M EN VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36 $ 8 fingers of 0.42 um, one a unit, so the parasitics scale with the weight
XO M EN X VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36 $ 8 fingers of 0.42 um, one a unit
.ends sense_trim_8

.subckt sense_trim_16 X EN VSS VDD
XC0 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC8 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC9 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC10 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC11 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC12 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC13 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC14 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC15 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS M EN VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 fingers of 0.42 um, one a unit, so the parasitics scale with the weight
XO M EN X VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=16 ad=1.9488 as=1.9488 pd=22.72 ps=22.72 $ 16 fingers of 0.42 um, one a unit
.ends sense_trim_16

.subckt sense_trim_32 X EN VSS VDD
XC0 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC1 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC2 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC3 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC4 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC5 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC6 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC7 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC8 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC9 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC10 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC11 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC12 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC13 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC14 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC15 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC16 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC17 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC18 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC19 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC20 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC21 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC22 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC23 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC24 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC25 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC26 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC27 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC28 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC29 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC30 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XC31 X M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS M EN VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=3.8976 as=3.8976 pd=45.44 ps=45.44 $ 32 fingers of 0.42 um, one a unit, so the parasitics scale with the weight
XO M EN X VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 nf=32 ad=3.8976 as=3.8976 pd=45.44 ps=45.44 $ 32 fingers of 0.42 um, one a unit
.ends sense_trim_32

.subckt sense_slice RBL VREF PCHB CALB THB SAE T0 T1 T2 T3 T4 T5 Q VDD VSS

* BITLINE
XPCH RBL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles the bitline to a millivolt within the low phase at the slow corner
XCAL RBL CALB VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same device as the precharge, so the RBL sees the same turn-off charge
* The bitline is padded so the latch's gate charge is a small share of each floating input.
XCPAD RBL VSS sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8

* THRESHOLD
XTHS TH THB VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the precharge device on the other input
XTHD TH VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off, copies the calibration device's drain on the RBL
XTR TH VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.9488 as=1.008 pd=22.72 ps=11.52 $ off, one finger for each read stack drain on the RBL
* MIM for the bitline's pad and its 40 um of wire
XCTH TH VSS sky130_fd_pr__cap_mim_m3_1 w=6.13 l=6.13

* STRONGARM LATCH
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ sets the pair's current, a 0.4 ns decision at typical on 145 fF nodes
XINR XR RBL TAIL VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06 $ 7 fingers of 2 um, span over 60 mV at ff_hot with the step under 4 mV at ss_cold
XINT XT TH TAIL VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06 $ 7 fingers of 2 um, span over 60 mV at ff_hot with the step under 4 mV at ss_cold
XNR OUTR OUTT XR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
XNT OUTT OUTR XT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
XPR OUTR OUTT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
XPT OUTT OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
XRXR XR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ recharges 150 fF from VSS before the switches close
XRXT XT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ recharges 150 fF from VSS before the switches close
* The tail is reset too. Left floating, it charges through the pair for nanoseconds after each
* decision and drags both inputs while their switches try to restore them.
XRTAIL TAIL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds the pair off while SAE is low
XROUTR OUTR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output reset
XROUTT OUTT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output reset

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
XBR0 XR T0D VSS VDD sense_trim_1
XBT0 XT T0B VSS VDD sense_trim_1
XBR1 XR T1D VSS VDD sense_trim_2
XBT1 XT T1B VSS VDD sense_trim_2
XBR2 XR T2D VSS VDD sense_trim_4
XBT2 XT T2B VSS VDD sense_trim_4
XBR3 XR T3D VSS VDD sense_trim_8
XBT3 XT T3B VSS VDD sense_trim_8
XBR4 XR T4D VSS VDD sense_trim_16
XBT4 XT T4B VSS VDD sense_trim_16
XBR5 XR T5D VSS VDD sense_trim_32
XBT5 XT T5B VSS VDD sense_trim_32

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
