.subckt sae_chain CLK REL CALL SAE PCHB CALB THB RWLEN VDD VSS

* CLOCK IN
XCK1N CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first stage on the clock wire
XCK1P CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ first stage on the clock wire
XCK2N CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives three phase gates, the chain and the wordline gate
XCK2P CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives three phase gates, the chain and the wordline gate
XCLIN CALLB CALL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCLIP CALLB CALL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* SWITCH PHASES
* The three switches close only once the latches are back in reset, four stages after SAE falls,
* so an input kicked down by a decision and back up by the reset returns to its level before it
* is restored. All three leave through a NOR3 and an inverter of the same size, so they open
* together at the CLK rise.
XSD1N SAEB1 SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, senses the driven SAE line
XSD1P SAEB1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, senses the driven SAE line
XSD2N SAED1 SAEB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay
XSD2P SAED1 SAEB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay
XSD3N SAEB2 SAED1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay
XSD3P SAEB2 SAED1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay
XSD4N SAED SAEB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three phase gates
XSD4P SAED SAEB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three phase gates
XPCGN1 PCHE CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ phase gate, two thirds of the 448 um row's with its buffer
XPCGN2 PCHE CALL VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ phase gate, two thirds of the 448 um row's with its buffer
XPCGN3 PCHE SAED VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ phase gate, two thirds of the 448 um row's with its buffer
XPCGP1 XPCGM1 CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.4872 pd=1.98 ps=3.94 $ phase gate, two thirds of the 448 um row's with its buffer
XPCGP2 XPCGM2 CALL XPCGM1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.252 pd=1.98 ps=1.98 $ phase gate, two thirds of the 448 um row's with its buffer
XPCGP3 PCHE SAED XPCGM2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.252 pd=3.94 ps=1.98 $ phase gate, two thirds of the 448 um row's with its buffer
XPCBN PCHB PCHE VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 16 precharge gates and 224 um of wire, 88 fF, at the drive per fF that restored the inputs at ss_cold on the 448 um row
XPCBP PCHB PCHE VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 16 precharge gates and 224 um of wire, 88 fF, at the drive per fF that restored the inputs at ss_cold on the 448 um row
XCAGN1 CALE CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ phase gate, two thirds of the 448 um row's with its buffer
XCAGN2 CALE CALLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ phase gate, two thirds of the 448 um row's with its buffer
XCAGN3 CALE SAED VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ phase gate, two thirds of the 448 um row's with its buffer
XCAGP1 XCAGM1 CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.4872 pd=1.98 ps=3.94 $ phase gate, two thirds of the 448 um row's with its buffer
XCAGP2 XCAGM2 CALLB XCAGM1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.252 pd=1.98 ps=1.98 $ phase gate, two thirds of the 448 um row's with its buffer
XCAGP3 CALE SAED XCAGM2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.252 pd=3.94 ps=1.98 $ phase gate, two thirds of the 448 um row's with its buffer
XCABN CALB CALE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 calibration gates and 224 um of wire, 66 fF, at about the drive per fF that restored the inputs at ss_cold on the 448 um row
XCABP CALB CALE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 calibration gates and 224 um of wire, 66 fF, at about the drive per fF that restored the inputs at ss_cold on the 448 um row
XTHGN1 THE CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ phase gate, two thirds of the 448 um row's with its buffer, one input tied off to match the others
XTHGN2 THE SAED VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ phase gate, two thirds of the 448 um row's with its buffer, one input tied off to match the others
XTHGN3 THE VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ phase gate, two thirds of the 448 um row's with its buffer, one input tied off to match the others
XTHGP1 XTHGM1 CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.4872 pd=1.98 ps=3.94 $ phase gate, two thirds of the 448 um row's with its buffer, one input tied off to match the others
XTHGP2 XTHGM2 SAED XTHGM1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.252 pd=1.98 ps=1.98 $ phase gate, two thirds of the 448 um row's with its buffer, one input tied off to match the others
XTHGP3 THE VSS XTHGM2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.252 pd=3.94 ps=1.98 $ phase gate, two thirds of the 448 um row's with its buffer, one input tied off to match the others
XTHBN THB THE VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 16 threshold gates and 224 um of wire, 88 fF, at the drive per fF that restored the inputs at ss_cold on the 448 um row
XTHBP THB THE VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 16 threshold gates and 224 um of wire, 88 fF, at the drive per fF that restored the inputs at ss_cold on the 448 um row

* TRACKING DELAY
* Each falling edge of the rising clock passes through two series NMOS of the read stack's size,
* so the delay follows the cell current at every corner.
XS0P D1 CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rising edge, not timed
XS0N1 D1 CLKD S0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14 $ read stack copy
XS0N2 S0 CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26 $ read stack copy
XS0C0 VSS D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XS0C1 VSS D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XS0IN D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong pull-up, so the stack sets the stage delay
XS0IP D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ strong pull-up, so the stack sets the stage delay
XS1P D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rising edge, not timed
XS1N1 D3 D2 S1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14 $ read stack copy
XS1N2 S1 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26 $ read stack copy
XS1C0 VSS D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XS1C1 VSS D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XS1IN D4 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong pull-up, so the stack sets the stage delay
XS1IP D4 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ strong pull-up, so the stack sets the stage delay
XS2P D5 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rising edge, not timed
XS2N1 D5 D4 S2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14 $ read stack copy
XS2N2 S2 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26 $ read stack copy
XS2C0 VSS D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XS2C1 VSS D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XS2IN D6 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong pull-up, so the stack sets the stage delay
XS2IP D6 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ strong pull-up, so the stack sets the stage delay
XS3P D7 D6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rising edge, not timed
XS3N1 D7 D6 S3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14 $ read stack copy
XS3N2 S3 D6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26 $ read stack copy
XS3C0 VSS D7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XS3C1 VSS D7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XS3IN D8 D7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong pull-up, so the stack sets the stage delay
XS3IP D8 D7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ strong pull-up, so the stack sets the stage delay

* PULSE WIDTH
* The SAE pulse ends after the decision and the output latch at the slow corner.
XW0N W1 D8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
XW0P W1 D8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
XW0C0 VSS W1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW0C1 VSS W1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW1N W2 W1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
XW1P W2 W1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
XW1C0 VSS W2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW1C1 VSS W2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW2N W3 W2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
XW2P W3 W2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
XW2C0 VSS W3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW2C1 VSS W3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW3N W4 W3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
XW3P W4 W3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
XW3C0 VSS W4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW3C1 VSS W4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW4N W5 W4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
XW4P W5 W4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
XW4C0 VSS W5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW4C1 VSS W5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW5N W6 W5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
XW5P W6 W5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
XW5C0 VSS W6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW5C1 VSS W6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW6N W7 W6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
XW6P W7 W6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
XW6C0 VSS W7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW6C1 VSS W7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW7N W8 W7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
XW7P W8 W7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
XW7C0 VSS W8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW7C1 VSS W8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW8N W9 W8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
XW8P W9 W8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
XW8C0 VSS W9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW8C1 VSS W9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW9N W10 W9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
XW9P W10 W9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
XW9C0 VSS W10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW9C1 VSS W10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW10N W11 W10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
XW10P W11 W10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
XW10C0 VSS W11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW10C1 VSS W11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW11N W12 W11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
XW11P W12 W11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
XW11C0 VSS W12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW11C1 VSS W12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW12N W13 W12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
XW12P W13 W12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
XW12C0 VSS W13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW12C1 VSS W13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW13N W14 W13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulse delay
XW13P W14 W13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse delay
XW13C0 VSS W14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay
XW13C1 VSS W14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load, sets the stage delay

* SAE
* While CALL is high SAE stays up until CLK falls, so a calibration decision near balance resolves.
* The enable also takes CLK itself, so SAE falls a few gates after CLK rather than after the whole
* chain. A calibration decision then leaves the switches the whole low phase to restore both inputs.
XENGN1 ENB REL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fires only for a read or a calibration
XENGN2 ENB CALL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fires only for a read or a calibration
XENGP1 XENGM REL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26 $ fires only for a read or a calibration
XENGP2 ENB CALL XENGM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14 $ fires only for a read or a calibration
XENIN1 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable while CLK is high
XENIN2 EN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable while CLK is high
XENIP1 XENIM ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26 $ enable while CLK is high
XENIP2 EN CLKB XENIM VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14 $ enable while CLK is high
XPWGN1 PW W14 XPWGM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=0.72 $ ends the pulse for a read
XPWGN2 XPWGM CALLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=0.72 ps=1.42 $ ends the pulse for a read
XPWGP1 PW W14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ends the pulse for a read
XPWGP2 PW CALLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ends the pulse for a read
XSAGN1 SAEN D8 XSAGM1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14 $ SAE gate
XSAGN2 XSAGM1 EN XSAGM2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=1.14 ps=1.14 $ SAE gate
XSAGN3 XSAGM2 PW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26 $ SAE gate
XSAGP1 SAEN D8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SAE gate
XSAGP2 SAEN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SAE gate
XSAGP3 SAEN PW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SAE gate
XSA1N SA1 SAEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper by about three
XSA1P SA1 SAEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper by about three
XSA2N SA2 SA1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ taper by about three
XSA2P SA2 SA1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ taper by about three
XSA3N SAE SA2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.72 l=0.15 ad=1.659 as=1.659 pd=12.02 ps=12.02 $ 16 extracted latches and 224 um of wire, about 510 fF: the SAE edge sets the trim span, which the core needs at sf_cold, and a much faster edge bends the trim (steps of 6 to 8 mV at tt and ss_cold with a 10 um driver)
XSA3P SAE SA2 VDD VDD sky130_fd_pr__pfet_01v8 w=11.44 l=0.15 ad=3.318 as=3.318 pd=23.46 ps=23.46 $ 16 extracted latches and 224 um of wire, about 510 fF: the SAE edge sets the trim span, which the core needs at sf_cold, and a much faster edge bends the trim (steps of 6 to 8 mV at tt and ss_cold with a 10 um driver)

* RWLEN
XRWIN ENDB W14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRWIP ENDB W14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XRWGN1 RWLN CLKD XRWGM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14 $ high from the CLK rise until the pulse ends
XRWGN2 XRWGM ENDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26 $ high from the CLK rise until the pulse ends
XRWGP1 RWLN CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ high from the CLK rise until the pulse ends
XRWGP2 RWLN ENDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ high from the CLK rise until the pulse ends
XRWBN RWLEN RWLN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 row drivers in the read decoder
XRWBP RWLEN RWLN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 row drivers in the read decoder
.ends sae_chain
