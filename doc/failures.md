# Design failures

Each failure met while building ridge-sense, with its cause and the fix that went in.

## Calibration logic and co-simulation

- **The calibration ran at twice the clock rate in ngspice.** The adc_bridge between CLK and ridge_cal had a band between in_low and in_high, and it passes an unknown state while an edge crosses that band. Verilog counts 0 to x and x to 1 as two rising edges, so the SAR took two steps a cycle. Fix: every adc_bridge has in_low equal to in_high at VDD/2.
- **ngspice hung at the first time point with ridge_cal loaded.** Icarus under d_cosim stalls the simulator when an output port wider than 64 bits changes bits above the 64th at start-up (the reset value of the trim codes). Fix: the co-simulation wrapper gives the 96 trim bits as three ports of 32.

## Bit cell

- **Read stack too strong.** The first cut's 0.84 um read devices took the RBL 190 mV down in 88 ps at fs_hot, far inside the 0.55 ns budget, while the stack node took 17 mV from the RBL after a 0 was written over a 1 and the RWL kick was 7.5 mV. Fix: both read devices at the minimum 0.42 um, which gives 164 ps at fs_hot, 9 mV of charge sharing and a 4.2 mV kick.
- **The two write polarities shared one DC sweep.** With both cells on one WWL the solver's restart after the first flip lost the other cell's state, and under mismatch the two margins came out equal. Fix: each polarity has its own wordline and its own sweep.
- **SNM lobes taken from the wrong side.** The first extraction took each lobe as the largest square of its sign over every diagonal, so a monostable cell (loop gain 0.8) read 0.18 V a lobe. Fix: the lobes are split at the metastable crossing, and a cell with no metastable point reads 0.
- **The CAL edge arrived a cycle late.** d_cosim holds its outputs 1 ns by default, which moved CAL past the next CLK rise and left a cycle with no SAE. Fix: the d_cosim model sets delay=10p.

## Read and write decoders, write driver

- **Write enable started too early.** The first 8-inverter delay on the WWL enable left only 22 to 34 ps between the enable and the settled predecode at tt, and went negative against full settle. Fix: a 16-stage delay of equal widths, which slows at the slow-PMOS corners as the predecode does.
- **Write enable line overloaded.** It drove 16 row NAND3 gates (about 40 fF). Fix: the enable enters the four high-half predecode gates instead.
- **First read decoder too slow.** RWLEN through a group NAND3 and a series-PMOS NOR2 gave 0.37 ns from CLK to RWL at tt. Fix: a static row select that settles while CLK is low, and a single enable line G switched onto the selected row.
- **PMOS-only row switch.** The wordline started to rise only when G was about 70% up, and its pull-down fought the rise, leaving 0.3 to 0.6 V on the row after the CLK fall. Fix: an NMOS and PMOS pair as the row switch.
- **CK in the high-half predecode.** It put CK on the read path (257 ps from RWLEN at tt). Fix: CK moved back into the enable gate, driven by a 2 um PMOS.

## Sense slice, SAE chain and ladder

- **Kickback on floating inputs.** The tail's drop kicks both latch inputs by about 250 mV in common, so the offset moved 8 to 37 mV for each fF of mismatch between RBL and TH, up to 185 mV at ss_cold. Fix: RBL is padded with a MIM, TH copies the column's loads, and the two match.
- **Gate attenuation.** The input pair's gate charge shrank the input to 0.15 to 0.6 of its size, scaling the offset and the trim step with it. Fix: the RBL pad and a short input pair.
- **Incomplete reset.** 0.42 um reset devices left the integrating nodes at 1.4 V, so each decision depended on the last. Fix: 6 um reset PMOS on each integrating node, and a reset on the tail.
- **Floating trim units.** An off unit's bottom plate clamped below VSS, so the first decision after a code change saw another bank than later reads (trip at code 0 came out 12 mV above code 1). Fix: a PMOS shorts each off unit.
- **Driver bounce.** Minimum drivers for every bit bounced most on bit 5, bending the 31 to 32 step to 4.3 mV at ff_hot. Fix: trim drivers sized with the bit's weight.
- **Output latch loaded the decision.** A NAND latch straight on the latch outputs loaded them by its state, so trips depended on history. Fix: an inverter on each output ahead of a NOR latch.
- **SAE pulse too short.** A 0.15 ns pulse never let Q capture. Fix: a 14-stage loaded pulse chain.
- **Calibration inputs not restored.** SAE fell about 1.2 ns after CLK, the calibration switch closed mid-decision and the reset was slow, leaving 15 to 80 mV between RBL and TH, and the search ran to code 63. Fix: SAE is gated by CLK and the switches wait four gates after SAE falls.
- **Slow VREF wake.** 1 pF of decoupling plus the 16 threshold capacitors left 11.4 mV of error 8 cycles after SLEEP fell. Fix: 0.2 pF of decoupling and 1.75 kOhm ladder units.

## Integration

- **The trim units' shorting PMOS had no well connection.** VDD was used inside the trim-unit subcircuit without being one of its ports, so ngspice made it a floating local node and the PMOS well floated. With the well at VDD the trim span at tt fell from 87 to 61 mV. Fix: the trim subcircuits take VDD as a port, and the input pair was cut from 16 to 7 fingers of 2 um, which raises the overdrive and with it the trim step. The span is now 66.6 mV at ff_hot and the largest step 3.72 mV at ss_cold.
- **The whole circuit was too large to simulate.** With a switch and a shorting device for every trim unit, 16 separate threshold dummies and 16 input fingers a side, the core held 8,825 transistors, took 7.2 GB and had not finished the macro pattern at tt after 30 minutes. Fix: each trim bit drives its units through one switch and one shorting device of 2^k fingers, the pair and the dummies are single multi-finger devices, and the macro deck selects KLU with a step limit of 200 ps. Parasitics still scale with each bit's weight and each device's mismatch is drawn over its whole area, as its fingers' draws would add up to.
- **The core came out unpowered.** ngspice 45 loses a port named VDD that stands beyond the hundredth place of a subcircuit line, because it matches the vdd parameter there, so the first macro run at tt read every bit wrong with no error. Fix: the core's port list starts with VDD and VSS.
- **Threshold dummies copied the old read stack.** TH carried 16 drains of the first cut's 0.84 um read device after the cell moved to 0.42 um, so the two latch inputs no longer matched. Fix: the dummy copies the 0.42 um drains.

## Open: power over the limit

- **Power at typical is 4.26 mW against 3.0 mW** (macro at tt, schematic). A slice takes 0.95 to 0.99 pJ a decision from its supply (read bench at tt), about 3.1 mW for 16 latches at 200 MHz, and the SAE chain 2.66 pJ a cycle (0.53 mW). Each integrating node carries about 145 fF, 82 fF of it the connected half of the trim bank, and both nodes swing nearly to VSS before SAE ends.
- **Attempt 1, tail cut at the decision.** A series device in the latch's tail, turned off by the NOR of the inverted outputs once either output had fallen, stopped the integrating nodes short of VSS. The energy fell from 954 to 900 fJ reading a 1 and from 988 to 778 fJ reading a 0, the decision slowed by 70 ps at tt, and the trim span at ff_hot fell to 59.2 mV, under the 60 mV limit. Not kept.
