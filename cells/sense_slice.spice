.subckt sense_trim_1 X EN NR VSS VDD
* Each unit is three MIMs in series, a third of the smallest MIM, so the integrating nodes stay small.
* XCA and XCB stand on one H plate, XCC on the group's M plate, and G joins the top plates of XCB
* and XCC. An off unit floats from X through M, and the SAE reset puts M back at VDD every cycle, so
* it holds no charge and never clamps below VSS. Both devices at M scale with the weight, so the
* junctions that load a floating unit keep the bits binary.
XCA0 X H0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB0 G0 H0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC0 G0 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS M EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0 $ one 0.42 um finger, M on its end strip
XO M EN NR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.0 ps=1.0 $ one 0.42 um finger, joins an off unit to the reset
.ends sense_trim_1

.subckt sense_trim_2 X EN NR VSS VDD
XCA0 X H0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB0 G0 H0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC0 G0 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA1 X H1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB1 G1 H1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC1 G1 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS M EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=0.58 ps=2.0 $ 2 fingers of 0.42 um on one M strip, 0.06 um2 of drain a unit
XO M EN NR VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=0.58 ps=2.0 $ 2 fingers of 0.42 um on one M strip, joins an off unit to the reset
.ends sense_trim_2

* Bits 2 to 5 are built of this group, repeated, so every unit of the bank meets the same
* switches and the same plate around it, and each group's switches stand beside its plate.
.subckt sense_trim_4 X EN NR VSS VDD
XCA0 X H0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB0 G0 H0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC0 G0 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA1 X H1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB1 G1 H1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC1 G1 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA2 X H2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB2 G2 H2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC2 G2 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCA3 X H3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCB3 G3 H3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCC3 G3 M sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XS M EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=0.58 ps=2.84 $ 2 fingers of 0.84 um on one M strip, 0.06 um2 of drain a unit
XO M EN NR VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=0.58 ps=2.84 $ 2 fingers of 0.84 um on one M strip, joins an off unit to the reset
.ends sense_trim_4

.subckt sense_slice RBL VREF PCHB CALB THB SAE T0 T1 T2 T3 T4 T5 Q VDD VSS

* BITLINE
XPCH RBL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles the bitline to a millivolt within the low phase at the slow corner
XCAL RBL CALB VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same device as the precharge, so the RBL sees the same turn-off charge
* The bitline is padded so the latch's gate charge is a small share of each floating input. Its
* fan-out from the array to the sense row carries about 20 fF, so the pad makes up the rest.
XCPAD RBL VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=6.14

* THRESHOLD
XTHS TH THB VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the precharge device on the other input
XTHD TH VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off, copies the calibration device's drain on the RBL
XTR TH VSS VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.9488 as=1.008 pd=22.72 ps=11.52 $ off, one finger for each read stack drain on the RBL
* MIM for the bitline's pad and its 139 um of column and fan-out
XCTH TH VSS sky130_fd_pr__cap_mim_m3_1 w=6.13 l=6.13

* STRONGARM LATCH
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=6.9 l=0.15 nf=6 ad=1.0005 as=1.0005 pd=8.28 ps=8.28 $ 6 fingers of 1.15 um; three times the first cut, for a 1 ns decision at ss_cold with the drawn nodes, and its overdrive buys the trim span
XINR XR RBL TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 fingers of 1.5 um, the overdrive sets the trim span against the step
XINT XT TH TAIL VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 fingers of 1.5 um, the overdrive sets the trim span against the step
XNR OUTR OUTT XR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
XNT OUTT OUTR XT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
XPR OUTR OUTT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
XPT OUTT OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled pair
XRXR XR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=6.58 $ 2 fingers of 1.5 um; the drawn node of about 100 fF back at VDD with no trace of the last decision within the cycle, where 1.5 um left about 0.3 mV at ff_hot
XRXT XT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=6.58 $ 2 fingers of 1.5 um; the drawn node of about 100 fF back at VDD with no trace of the last decision within the cycle, where 1.5 um left about 0.3 mV at ff_hot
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
XNRR NRR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off units' reset; 2 um so the drawn NR and the off M nets are back at VDD within the cycle, where 1 um left the 15 to 16 step at 5.7 mV
XNRT NRT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off units' reset; 2 um so the drawn NR and the off M nets are back at VDD within the cycle, where 1 um left the 15 to 16 step at 5.7 mV
XBR0 XR T0D NRR VSS VDD sense_trim_1
XBT0 XT T0B NRT VSS VDD sense_trim_1
XBR1 XR T1D NRR VSS VDD sense_trim_2
XBT1 XT T1B NRT VSS VDD sense_trim_2
XBR2 XR T2D NRR VSS VDD sense_trim_4
XBT2 XT T2B NRT VSS VDD sense_trim_4
XBR3A XR T3D NRR VSS VDD sense_trim_4
XBR3B XR T3D NRR VSS VDD sense_trim_4
XBT3A XT T3B NRT VSS VDD sense_trim_4
XBT3B XT T3B NRT VSS VDD sense_trim_4
XBR4A XR T4D NRR VSS VDD sense_trim_4
XBR4B XR T4D NRR VSS VDD sense_trim_4
XBR4C XR T4D NRR VSS VDD sense_trim_4
XBR4D XR T4D NRR VSS VDD sense_trim_4
XBT4A XT T4B NRT VSS VDD sense_trim_4
XBT4B XT T4B NRT VSS VDD sense_trim_4
XBT4C XT T4B NRT VSS VDD sense_trim_4
XBT4D XT T4B NRT VSS VDD sense_trim_4
XBR5A XR T5D NRR VSS VDD sense_trim_4
XBR5B XR T5D NRR VSS VDD sense_trim_4
XBR5C XR T5D NRR VSS VDD sense_trim_4
XBR5D XR T5D NRR VSS VDD sense_trim_4
XBR5E XR T5D NRR VSS VDD sense_trim_4
XBR5F XR T5D NRR VSS VDD sense_trim_4
XBR5G XR T5D NRR VSS VDD sense_trim_4
XBR5H XR T5D NRR VSS VDD sense_trim_4
XBT5A XT T5B NRT VSS VDD sense_trim_4
XBT5B XT T5B NRT VSS VDD sense_trim_4
XBT5C XT T5B NRT VSS VDD sense_trim_4
XBT5D XT T5B NRT VSS VDD sense_trim_4
XBT5E XT T5B NRT VSS VDD sense_trim_4
XBT5F XT T5B NRT VSS VDD sense_trim_4
XBT5G XT T5B NRT VSS VDD sense_trim_4
XBT5H XT T5B NRT VSS VDD sense_trim_4

* OUTPUT LATCH
* Inverters keep the latch's state off the StrongARM outputs, so the last decision loads neither side.
XOUTRN OUTRB OUTR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the latch output
XOUTRP OUTRB OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ small load on the latch output; 1.26 um so OUTRB rises within 0.17 ns at ss_cold
XOUTTN OUTTB OUTT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the latch output
XOUTTP OUTTB OUTT VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ small load on the latch output; 1.26 um so OUTTB rises within 0.17 ns at ss_cold
XSN1 QS OUTRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR latch, OUTR falling clears QS
XSN2 QS QSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR latch
XSP1 SA OUTRB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.4872 pd=1.98 ps=3.94 $ NOR latch, two in series set the rising edge; as wide as the row allows
XSP2 QS QSB SA VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.252 pd=3.94 ps=1.98 $ NOR latch, two in series set the rising edge; as wide as the row allows
XRN1 QSB OUTTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR latch, OUTT falling clears QSB
XRN2 QSB QS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR latch
XRP1 RA OUTTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.4872 pd=1.98 ps=3.94 $ NOR latch, two in series set the rising edge; as wide as the row allows
XRP2 QSB QS RA VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.252 pd=3.94 ps=1.98 $ NOR latch, two in series set the rising edge; as wide as the row allows

* Q BUFFER
XQN Q QSB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 $ 2 fingers; drives the 125 um of Q down the slice, 22 fF drawn, and the output wire
XQP Q QSB VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 $ 2 fingers; drives the 125 um of Q down the slice, 22 fF drawn, and the output wire
XQDN QD QS VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 $ dummy, loads QS as Q loads QSB
XQDP QD QS VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 $ dummy, loads QS as Q loads QSB
.ends sense_slice
