.subckt write_decoder_flop D CK CKB Q QB VDD VSS

* INPUT
XI0N DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the input pin
XI0P DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ minimum load on the input pin

* MASTER, TRANSPARENT WHILE CLK IS LOW
XM1N DB CKB M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass device
XM1P DB CK M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass device
XM2N MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charges the slave node only
XM2P MB M VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ charges the slave node only
XM3N MF MB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the input
XM3P MF MB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the input
XM4N MF CK M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper switch
XM4P MF CKB M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper switch

* SLAVE, TRANSPARENT WHILE CLK IS HIGH
XS1N MB CK S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass device
XS1P MB CKB S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass device
XS2N QB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives two predecode gates and the Q inverter
XS2P QB S VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two predecode gates and the Q inverter
XS3N SF QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the input
XS3P SF QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, never fights the input
XS4N SF CKB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper switch
XS4P SF CK S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper switch

* TRUE OUTPUT
XQN Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives two predecode gates
XQP Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two predecode gates
.ends write_decoder_flop

.subckt write_decoder_and2 A B Y VDD VSS
XN1 YB A X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98 $ two in series, pulls down like one minimum device
XN2 X B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26 $ two in series, pulls down like one minimum device
XP1 YB A VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the output inverter only
XP2 YB B VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the output inverter only
XON Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four row gates and 40 um of wire, settles well before the enable
XOP Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four row gates and 40 um of wire, settles well before the enable
.ends write_decoder_and2

.subckt write_decoder_and3 A B C Y VDD VSS
XN1 YB C X1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98 $ stack of three, late enable nearest the output
XN2 X1 B X2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=1.98 ps=1.98 $ stack of three
XN3 X2 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26 $ stack of three
XP1 YB A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP2 YB B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XP3 YB C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XON Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four row gates and 40 um of wire
XOP Y YB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four row gates and 40 um of wire
.ends write_decoder_and3

.subckt write_decoder_row P0 P1 WWL VDD VSS
XN1 WB P1 X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98 $ two in series, enabled line nearest the output
XN2 X P0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26 $ two in series
XP1 WB P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns the driver off at the enable fall
XP2 WB P0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDN WWL WB VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32 access gates and 56 um of wire, holds unselected rows low
XDP WWL WB VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 access gates and 56 um of wire
.ends write_decoder_row

.subckt write_decoder CLK WE WA0 WA1 WA2 WA3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS

* LOCAL CLOCK
XC1N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the CLK pin near 2 fF
XC1P CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for even edges
XC2N CK CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ five flops, the enable gate and the delay line
XC2P CK CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ five flops, the enable gate and the delay line
XC3N CKB CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ five flops
XC3P CKB CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ five flops

* ROW AND ENABLE FLOPS
XFA0 WA0 CK CKB A0 A0B VDD VSS write_decoder_flop
XFA1 WA1 CK CKB A1 A1B VDD VSS write_decoder_flop
XFA2 WA2 CK CKB A2 A2B VDD VSS write_decoder_flop
XFA3 WA3 CK CKB A3 A3B VDD VSS write_decoder_flop
XFWE WE CK CKB WEQ WEQB VDD VSS write_decoder_flop

* PREDECODE
XL0 A0B A1B P00 VDD VSS write_decoder_and2
XL1 A0 A1B P01 VDD VSS write_decoder_and2
XL2 A0B A1 P02 VDD VSS write_decoder_and2
XL3 A0 A1 P03 VDD VSS write_decoder_and2

* ENABLE DELAY
* The wordlines must not open at the clock edge. The flops and the predecode
* still select the previous row for a clock-to-Q and decode delay while WBL
* already swings to the new data, so the enable waits for this line. The
* stages have equal widths, so the line slows with a slow PMOS as the predecode
* does (sf corners).
XD1N D1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD1P D1 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD2N D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD2P D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD3N D3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD3P D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD4N D4 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD4P D4 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD5N D5 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD5P D5 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD6N D6 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD6P D6 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD7N D7 D6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD7P D7 D6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD8N D8 D7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD8P D8 D7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD9N D9 D8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD9P D9 D8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD10N D10 D9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD10P D10 D9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD11N D11 D10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD11P D11 D10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD12N D12 D11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD12P D12 D11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD13N D13 D12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD13P D13 D12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD14N D14 D13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD14P D14 D13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD15N D15 D14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD15P D15 D14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD16N CKD D15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay
XD16P CKD D15 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the enable delay

* WORDLINE ENABLE
* High from the delayed rise to the CLK fall, and only with WE captured.
XE1N ENB CKD E1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of three, delayed clock nearest the output
XE2N E1 WEQ E2 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.15 pd=2.3 ps=2.3 $ stack of three
XE3N E2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of three
XE1P ENB CKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the enable buffer only
XE2P ENB WEQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the enable buffer only
XE3P ENB CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ ends the enable at the CLK fall
XEON EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four predecode gates
XEOP EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four predecode gates

* ENABLED HIGH PREDECODE
XH0 A2B A3B EN P10 VDD VSS write_decoder_and3
XH1 A2 A3B EN P11 VDD VSS write_decoder_and3
XH2 A2B A3 EN P12 VDD VSS write_decoder_and3
XH3 A2 A3 EN P13 VDD VSS write_decoder_and3

* WIRE
C_P00 P00 VSS 8f
C_P01 P01 VSS 8f
C_P02 P02 VSS 8f
C_P03 P03 VSS 8f
C_P10 P10 VSS 8f
C_P11 P11 VSS 8f
C_P12 P12 VSS 8f
C_P13 P13 VSS 8f

* WORDLINE DRIVERS
XR0 P00 P10 WWL0 VDD VSS write_decoder_row
XR1 P01 P10 WWL1 VDD VSS write_decoder_row
XR2 P02 P10 WWL2 VDD VSS write_decoder_row
XR3 P03 P10 WWL3 VDD VSS write_decoder_row
XR4 P00 P11 WWL4 VDD VSS write_decoder_row
XR5 P01 P11 WWL5 VDD VSS write_decoder_row
XR6 P02 P11 WWL6 VDD VSS write_decoder_row
XR7 P03 P11 WWL7 VDD VSS write_decoder_row
XR8 P00 P12 WWL8 VDD VSS write_decoder_row
XR9 P01 P12 WWL9 VDD VSS write_decoder_row
XR10 P02 P12 WWL10 VDD VSS write_decoder_row
XR11 P03 P12 WWL11 VDD VSS write_decoder_row
XR12 P00 P13 WWL12 VDD VSS write_decoder_row
XR13 P01 P13 WWL13 VDD VSS write_decoder_row
XR14 P02 P13 WWL14 VDD VSS write_decoder_row
XR15 P03 P13 WWL15 VDD VSS write_decoder_row
.ends write_decoder
