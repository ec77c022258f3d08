.subckt read_decoder_latch D CK CKB Q QB VDD VSS

* INPUT
XI0N DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the input pin
XI0P DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum load on the input pin

* TRANSPARENT WHILE CLK IS LOW
XT1N DB CKB L VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass device
XT1P DB CK L VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass device
XQN Q L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two predecode gates and the complement inverter
XQP Q L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two predecode gates and the complement inverter
XQBN QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two predecode gates and the keeper switch
XQBP QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two predecode gates and the keeper switch

* KEEPER, ON WHILE CLK IS HIGH
XT2N QB CK L VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper switch
XT2P QB CKB L VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper switch
.ends read_decoder_latch

.subckt read_decoder_and2 A B Y VDD VSS
XN1 YB A X VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.096 pd=1.86 ps=1.58 $ two in series, settles before the clock rise
XN2 X B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.1856 pd=1.58 ps=1.86 $ two in series
XP1 YB A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP2 YB B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XON Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four row gates and 40 um of wire
XOP Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four row gates and 40 um of wire
.ends read_decoder_and2

.subckt read_decoder_row P0 P1 G RWL VDD VSS
XN1 SB P0 X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ two in series, row select settles before the clock rise
XN2 X P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ two in series
XP1 SB P0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP2 SB P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSN S SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, drives one pass gate
XSP S SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, drives one pass gate

* ROW SWITCH
* A PMOS alone would start to pass the enable line only a body-biased
* threshold up, so the NMOS carries the first part of the rise and all of the fall.
XTP RWL SB G VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 read gates and 56 um of wire, upper part of the swing
XTN RWL S G VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 read gates and 56 um of wire, lower part of the swing
XDN RWL SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds unselected rows low
.ends read_decoder_row

.subckt read_decoder CLK RE CAL RA0 RA1 RA2 RA3 RWLEN REL CALL RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS

* LOCAL CLOCK
XC1N CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ keeps the CLK pin near 2.5 fF
XC1P CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ twice the NMOS for even edges
XC2N CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ six latches and the enable gate, ahead of RWLEN
XC2P CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ six latches and the enable gate, ahead of RWLEN

* LATCHES
XLA0 RA0 CK CKB A0 A0B VDD VSS read_decoder_latch
XLA1 RA1 CK CKB A1 A1B VDD VSS read_decoder_latch
XLA2 RA2 CK CKB A2 A2B VDD VSS read_decoder_latch
XLA3 RA3 CK CKB A3 A3B VDD VSS read_decoder_latch
XLRE RE CK CKB REQ REQB VDD VSS read_decoder_latch
XLCA CAL CK CKB CALQ CALQB VDD VSS read_decoder_latch

* LATCHED RE AND CAL FOR THE SAE CHAIN
XRE1N RELB REQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the output inverter only
XRE1P RELB REQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output inverter only
XRE2N REL RELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ SAE chain gates and the wire to them
XRE2P REL RELB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ SAE chain gates and the wire to them
XCA1N CALLB CALQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the output inverter only
XCA1P CALLB CALQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output inverter only
XCA2N CALL CALLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ SAE chain gates and the wire to them
XCA2P CALL CALLB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ SAE chain gates and the wire to them

* READ ALLOWED: RE LATCHED AND CAL NOT
XRD1N RDB REQ X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ two in series, static
XRD2N X1 CALQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ two in series, static
XRD1P RDB REQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRD2P RDB CALQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRD3N RD RDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the enable gate
XRD3P RD RDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the enable gate

* PREDECODE
XL0 A0B A1B P00 VDD VSS read_decoder_and2
XL1 A0 A1B P01 VDD VSS read_decoder_and2
XL2 A0B A1 P02 VDD VSS read_decoder_and2
XL3 A0 A1 P03 VDD VSS read_decoder_and2
XH0 A2B A3B P10 VDD VSS read_decoder_and2
XH1 A2 A3B P11 VDD VSS read_decoder_and2
XH2 A2B A3 P12 VDD VSS read_decoder_and2
XH3 A2 A3 P13 VDD VSS read_decoder_and2

* WORDLINE ENABLE
* Row selection is static by the CLK rise, so only this line is on the RWLEN
* path and it sources the selected wordline through its row switch. CK is
* in the gate, so an RWLEN that ends late can never open a wordline on the new
* row once the latches reopen.
XG1N GB RWLEN X2 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=6.3 $ stack of three, RWLEN arrives last and sits nearest the output
XG2N X2 CK X3 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.45 as=0.45 pd=6.3 ps=6.3 $ stack of three
XG3N X3 RD VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.45 as=0.87 pd=6.3 ps=6.58 $ stack of three, static
XG1P GB RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends the wordline at the RWLEN fall
XG2P GB CK VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends the wordline at the CLK fall, ahead of the reopened latches
XG3P GB RD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static input
XG4N G GB VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ discharges the selected wordline through its row switch
XG4P G GB VDD VDD sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ charges 16 row-switch junctions, the wire and one wordline

* WIRE
C_P00 P00 VSS 8f
C_P01 P01 VSS 8f
C_P02 P02 VSS 8f
C_P03 P03 VSS 8f
C_P10 P10 VSS 8f
C_P11 P11 VSS 8f
C_P12 P12 VSS 8f
C_P13 P13 VSS 8f
C_G G VSS 8f

* WORDLINE DRIVERS
XR0 P00 P10 G RWL0 VDD VSS read_decoder_row
XR1 P01 P10 G RWL1 VDD VSS read_decoder_row
XR2 P02 P10 G RWL2 VDD VSS read_decoder_row
XR3 P03 P10 G RWL3 VDD VSS read_decoder_row
XR4 P00 P11 G RWL4 VDD VSS read_decoder_row
XR5 P01 P11 G RWL5 VDD VSS read_decoder_row
XR6 P02 P11 G RWL6 VDD VSS read_decoder_row
XR7 P03 P11 G RWL7 VDD VSS read_decoder_row
XR8 P00 P12 G RWL8 VDD VSS read_decoder_row
XR9 P01 P12 G RWL9 VDD VSS read_decoder_row
XR10 P02 P12 G RWL10 VDD VSS read_decoder_row
XR11 P03 P12 G RWL11 VDD VSS read_decoder_row
XR12 P00 P13 G RWL12 VDD VSS read_decoder_row
XR13 P01 P13 G RWL13 VDD VSS read_decoder_row
XR14 P02 P13 G RWL14 VDD VSS read_decoder_row
XR15 P03 P13 G RWL15 VDD VSS read_decoder_row
.ends read_decoder
