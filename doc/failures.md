# Design failures

Each failure met while building ridge-sense, with its cause and the fix that went in.

## Calibration logic and co-simulation

- **The calibration ran at twice the clock rate in ngspice.** The adc_bridge between CLK and ridge_cal had a band between in_low and in_high, and it passes an unknown state while an edge crosses that band. Verilog counts 0 to x and x to 1 as two rising edges, so the SAR took two steps a cycle. Fix: every adc_bridge has in_low equal to in_high at VDD/2.
- **ngspice hung at the first time point with ridge_cal loaded.** Icarus under d_cosim stalls the simulator when an output port wider than 64 bits changes bits above the 64th at start-up (the reset value of the trim codes). Fix: the co-simulation wrapper gives the 96 trim bits as three ports of 32.
- **ngspice hung now and then under Icarus.** Two of about 200 co-simulated sessions in the full runs of this change stopped for good, once after a calibration in the drift bench and once in an offset sample at sf_cold, with ngspice's thread and Icarus's thread each waiting on the other inside the Icarus shim of d_cosim. The same decks finished on a second run. Fix: ridge_cal is built by Verilator into a library that d_cosim calls in ngspice's own thread, through a wrapper whose ports descend from the first pin and are at most 32 bits wide.
- **Codes and CAL late at the slow corner.** In the routed ridge_cal at ss_100C_1v60 the codes reached the port 0.55 ns after the CLK rise and CAL 0.31 ns after it, against the rise for the codes and 0.3 ns before it for CAL (setup slack -0.711 ns). They left on the falling edge of the gated clock, which came 1.5 ns late through two buffers, the clock gate and two more buffers, and the set flip-flops took about 1.2 ns from clock to Q. Letting the resizer change footprints gained nothing. Closed in the fourth attempt (`python3 flow/cal_flow.py`), at 0.108 ns.
- **Attempt 1, fewer gated flip-flops and CAL on the free-running clock (-0.874 ns).** The decisions are sampled into 16 flip-flops at the rise and the codes are updated from them at the fall, so the 96 copies of the codes went. The codes are held as their difference from the mid-code, so no code flip-flop needs a set. CAL and CAL_DONE come from one flip-flop on the falling edge of the ungated clock. CTS then balanced that flip-flop against the gated tree with six buffers, and CAL left 1.7 ns after the CLK fall, later than before.
- **Attempt 2, a tree on the gated clock only (-0.949 ns).** CTS was given the gated net alone, so the clock gate and the CAL flip-flop hang on the port. CAL reached the port with 0.34 ns to spare and the codes with 0.07 ns. The half cycle from the bit counter (set flip-flops and a decrement) to the code flip-flops then missed by 0.95 ns.
- **Attempt 3, a thermometer for the bit on trial (-0.269 ns).** The bit on trial is decoded from a thermometer of reset flip-flops, the reset synchroniser runs on the gated clock, and CAL_DONE takes a flag that the gated fall set a cycle earlier. CAL meets its budget by 0.36 ns and the codes by 0.10 ns. What still misses is the half cycle from the decided flag (rising edge, 1.10 ns of tree) to the enables of the 96 code flip-flops (falling edge, 0.91 ns of tree): 1.17 ns from clock to Q and two gates into a fanout of 96, against 1.84 ns. A copy of the flag per column, or the trial mask registered with the flag at the rise, would take it off this path. The one flip-flop left on the free-running clock draws 7.0 uW at ss_100C_1v60 and the clock gate 5.5 uW (report_power on the routed design), which together exceed the 0.01 mW budget for ridge_cal after CAL_DONE.
- **Attempt 4, the trial mask registered with the sample (0.108 ns, kept).** At the sampling rise the bit on trial is copied into a mask that is cleared again at the next rise, and every code flip-flop takes the next code at every gated fall. With the mask at 0 the next code equals the present one, so the 96 flip-flops lost their enable and the decided flag its fanout. The worst path is now a code bit into its port, 0.108 ns early at ss_100C_1v60. Hold is 0.149 ns at ff_n40C_1v95.

- **The five macro runs timed out in a whole run.** With the logic built by Verilator the macro takes about 24 minutes of one core at tt, against about 20 under Icarus. In a clean-clone CI run of commit 564ff60, which shared the machine with another worker, every macro run got about 80% of a core and all five stopped at the bench's 30-minute time-out, so function, read access, calibration and power gave no value. Fix: the macro bench's time-out is 60 minutes. The whole CI run then takes longer than the 30 minutes aimed for (see the closing figures of the design review, case R2).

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
- **Trim span 58.8 mV at sf_cold in the core.** The one-slice trim bench gave 61.51 mV at sf_cold, but the read path as the core builds it (benches/core_trim.py, all 16 extracted slices on the ladder, codes held from the start) gave 58.79 mV (`signoff sim` of core_trim at sf_cold, ac035eb). Two causes. The 16 threshold switches kick VREF up as they open and down as they close, when VREF carries the 16 threshold capacitors and recovers through the 4.9 kOhm tap too slowly for the low phase, so the slices held a threshold 128.0 mV below VDD where the tap is 101.3 mV below, and the input pair had less overdrive. And SAE on 16 extracted latches rose more slowly than on the one slice with 15 capacitors, and the trim span follows the SAE edge. The one-slice bench has neither: its VREF carries one switch. Each change below was tried on a scratch copy of the tree, with `signoff sim` of core_trim at sf_cold (extracted slices, every other block from its schematic):

  | Change | Span at sf_cold | Threshold held below VDD |
  |---|---|---|
  | none (ac035eb) | 58.79 mV | 128.0 mV |
  | 1. Ladder units of 440 Ohm instead of 1.75 kOhm (res_high_po 2.85 um wide), footer 16 um | 59.48 mV | 101.2 mV |
  | 2. A 16 um PMOS dummy on VREF, half the 16 switches' width, driven through an inverter from THB | 59.77 mV | 113.3 mV |
  | 2a. The same dummy at 22.4 um | 59.41 mV | 108.2 mV |
  | 3. Changes 1 and 2 together | 59.82 mV | 96.0 mV |
  | 4. Change 2 and the SAE driver 1.3 times wider | 66.54 mV | 113.3 mV |
  | 5. Change 1 and the SAE driver 1.05 times wider | 60.88 mV | 101.2 mV |
  | 6. Change 1 and the SAE driver 1.1 times wider (kept) | 62.43 mV | 101.2 mV |
  | 7. Change 1 and the SAE driver 1.2 times wider | 64.47 mV | 101.2 mV |

  Putting the threshold back at the tap (1 to 3) gains under 1.1 mV, so the SAE edge had to come up as well. At 1.2 times the one-slice trim bench's search at code 63 ended crossed by 0.23 mV at tt. The dummy would have needed the ladder to take THB and the one-slice benches to carry the other 15 switches, and the ladder alone put the threshold at the tap. Fix: change 6. The core then gives 84.02, 82.57, 72.11, 62.43 and 69.15 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot. It costs 0.158 mW at tt (macro at tt, 4.119 mW: ladder 0.153 mW instead of 0.040, sense slices 2.668 instead of 2.635 and the SAE chain 0.704 instead of 0.693 mW), and on the one-slice benches the worst trimmed offset went to 10.25 mV (ff_hot sample 1, 58 of 60 samples with a value) and the drift at tt to 23.55 mV (two samples), from 9.62 and 22.33 mV, each under a tenth worse; the standby current stayed at 52.35 uA at ff_hot. The one-slice trim bench's largest step fell to 4.21 mV at tt, but at ss_cold its search at code 2 alternated about its trip for all 16 cycles and ended 1.08 mV wide, since TH carries up to 1.5 mV of the last decision there; with 20 cycles it ends within 1 mV.
- **Trip search of 12 bits on the core.** The core trim bench's successive approximation was tried with 12 bits instead of 10: the brackets stayed 0.29 to 0.70 mV wide at sf_cold, the span did not move, and the two extra reads cost a minute, so it keeps 10.

## Drawn sense slice

The trim and read figures below come from a scratch copy of signoff/ridge_sense.toml that gives the sense_slice cell its layout key and C-only extraction (`signoff sim build/scratch.toml trim --corner CORNER --samples 0`, and `read --corner tt`). The decision times come from `signoff run signoff/sense_slice.toml`.

- **Trim span and step on the extracted slice.** The first drawn slice gave a span of 50.0 mV and a largest step of 4.80 mV (31 to 32) at ff_hot, 54.9 and 4.22 mV at ss_cold and 44.3 mV at sf_cold, a decision of 1.24 ns at ss_cold, and 624 and 621 fJ a decision at tt. XR and XT carry about 36 fF each, of which 19.5 fF couples the X stripes to the units' own middle plates. Bit 5's M net carries 35.1 fF, bit 0's 4.6 fF, and NRR and NRT about 18 fF.
- **Which wiring costs the span.** We removed the extracted capacitances of one group of nets from the slice's netlist and gave the result to the trim bench through the cell's extracted key. On the first slice at ff_hot, the span rose to 67.4 mV without those on the M nets and NRR/NRT, and only to 52.1 mV without those on XR and XT. On attempt 1's netlist, the span at sf_cold rose from 44.1 to 46.9 mV without those on NRR/NRT alone, and at ff_hot it reached 74.3 mV (step 3.54 mV) without all four groups, against 93.5 mV on the schematic. An off unit stays in series with its floating M and NR wiring, so the M nets, not the integrating nodes' own load, take most of the span. The drawn devices and the other nets hold the rest of the gap to the schematic.
- **Attempt 1, the long M lines mid-gap (kept).** The met2 lines of bits 4 and 5 moved from the edge of a column's met3 to the middle of the free gap beside it. Bit 5's M net fell from 35.1 to 34.4 fF and its coupling to bit 0's from 0.6 to 0.4 fF. The largest step now meets 4 mV at every corner run, but the span does not move:

  | Corner | Span (mV) | Largest step (mV) |
  |---|---|---|
  | tt | 54.7 | 3.63 (31 to 32) |
  | ff_hot | 50.0 | 3.51 (31 to 32), was 4.80 |
  | ss_cold | 55.0 | 3.17 (31 to 32), was 4.22 |
  | sf_cold | 44.1 | 3.01 (31 to 32) |
  | fs_hot | 45.4 | 2.84 (7 to 8) |

  The decision at ss_cold fell from 1.24 to 1.15 ns (0.74 at tt, 0.54 at ff_hot), and a decision at tt draws 623 and 620 fJ. DRC and LVS are clean and the open trim unit is still caught.
- **Attempt 2, bit 3's line mid-gap.** Bit 3's line moved to the gap between columns 2 and 3 as well. It then ran beside bit 1's line, and bit 3's M net grew from 13.0 to 13.4 fF and bit 1's from 4.9 to 5.2 fF (extraction only). Not kept.
- **Attempt 3, switches beside their groups (kept).** We took the switches out of the bands below the field. The bottom row now holds bits 0 to 2, and a strip across the slice between each group's two units holds that group's XS and XO fingers on shared gates. Every other row holds one bit, whose 8 XS and 8 XO fingers stand in one cell in a device column between the row's inner column and the axis, fed by the met3 between the row's plates. A bit's cells stack up from its lowest row, and its other rows reach the stack over one met2 link. The field lost its fifth column and gained a row, the pads moved above the top row, and the X spines moved to the gap between the second and third columns. XNRR and XNRT stand at the axis in the bottom strip, under the SAE spine. Nothing but met3 and met4 lies under a MIM, and the slice grew from 4,899 to 4,990 um2 (178.2 um tall). Extracted capacitance in fF, XBR side (the XBT side is within 1 fF):

  | Net | Before | After |
  |---|---|---|
  | XBR0_M | 4.42 | 1.11 |
  | XBR1_M | 4.90 | 1.78 |
  | XBR2_M | 7.94 | 2.77 |
  | XBR3_M | 13.00 | 4.55 |
  | XBR4_M | 18.38 | 10.66 |
  | XBR5_M | 34.36 | 21.91 |
  | NRR | 17.84 | 18.28 |
  | XR | 35.79 | 38.36 |

  | Corner | Span (mV) | Largest step (mV) |
  |---|---|---|
  | tt | 61.6, was 54.7 | 2.76 (7 to 8) |
  | ff_hot | 56.1, was 50.0 | 2.36 (7 to 8) |
  | ss_cold | 61.2, was 55.0 | 2.56 (7 to 8) |
  | sf_cold | 49.3, was 44.1 | 2.22 (7 to 8) |
  | fs_hot | 50.4, was 45.4 | 2.08 (7 to 8) |

  The decision at ss_cold fell from 1.15 to 1.12 ns (0.73 at tt, 0.54 at ff_hot), and a decision at tt draws 624 fJ reading either value (623 and 620 before). DRC and LVS are clean and the open trim unit is still caught.
- **What the new floor plan taught.** A first version put a strip in every row, with a finger pair under each group. It cut the M nets from 83 to 58 fF a side, but NR grew from 18 to 30 fF, with 74 um of met1 across the rows, a met2 line up the field and two source strips of its own in every group. The span fell to 45.3 mV at ff_hot. In the device column, NR beside the EN line of bit 5 gave 1.2 mV less span at ff_hot and sf_cold than beside the shorter line of bit 4, and NR moved in beside the M links gave 1.6 to 2.0 mV less. NR in met4 coupled 9.6 fF to the VDD spine, and in met3 it grew to 24 fF. Stopping NR and the EN lines at the cell stacks instead of running them to the top row took 4.3 fF off NR and added 0.4 to 0.9 mV.
- **What is left.** We removed the extracted capacitance of the M nets and NRR/NRT from the netlist of the layout before the cell stacks, where code 32 to 63 moved the trip by 55.3 mV at ff_hot. Without it, the same step was 66.3 mV (the search at code 0 left its window). The rest of the gap to the schematic lies in the junctions, the drawn devices and XR and XT.
- **Trim strength on the drawn slice.** Attempt 3 leaves the largest step far under 4 mV, so a stronger trim can buy span. A smaller input pair raises its overdrive and with it the trip shift for a given imbalance. With the drawn slice of attempt 3 (trim bench, scratch configuration as above, Magic's netlist for the 3.5 um pair and the finger-merged one below for the others):

  | Pair | Netlist | tt | ff_hot | ss_cold | sf_cold | fs_hot |
  |---|---|---|---|---|---|---|
  | 2 x 1.75 um | drawn | 61.6 / 2.76 | 56.1 / 2.36 | 61.2 / 2.56 | 49.3 / 2.22 | 50.4 / 2.08 |
  | 2 x 1.5 um | drawn | | 62.1 / 2.80 | | 54.7 / 3.03 | |
  | 2 x 1.25 um | drawn | 75.9 / 3.13 | 69.6 / 3.27 | 74.3 / 2.88 | 61.6 / 2.87 | 60.2 / 2.83 |
  | 2 x 1.25 um | schematic | 119.1 / 4.32 | 114.3 / 3.89 | 118.3 / 6.65 | 93.4 / 2.97 | 100.6 / 3.50 |

  Span / largest step in mV. The 2.5 um pair meets both rows at every corner on the drawn slice, by 0.2 mV at fs_hot, but the schematic then misses the step at tt and ss_cold, and signoff/ridge_sense.toml still judges the schematic. The pair stays at 3.5 um until the configuration judges the drawn slice.
- **The drawn slice in the macro.** `make extracted` merges the parallel fingers of Magic's netlist into devices with m (342 fingers into 83 devices), so the macro with 16 drawn slices carries about as many transistors as with the schematic. The trim bench gave the same trips on the merged netlist as on Magic's, within 10 uV at ff_hot. With the slice of attempt 3 as the macro's sense slice (scratch configuration with the layout key and this netlist as the extracted one, `signoff sim ... macro --corner tt`), the function held, but read access at tt rose from 1.21 to 1.69 ns and the power from 2.94 to 3.69 mW: the sense slices took 2.03 mW instead of 1.69, and the SAE chain 1.03 mW instead of 0.62. The slice before attempt 3 gave 3.69 mW as well. SAE carries 38.7 fF of wiring in each drawn slice, 33 fF of it to the VDD and VSS spines beside it across the field, and the chain drives it in all 16. XR and XT carry 38 to 39 fF each, which the schematic's nodes lack. The run took 32 to 35 min instead of 26.7.
- **Which wiring costs the drawn slice's power.** We removed groups of capacitances from the merged netlist of attempt 3 and ran the macro at tt again, as what-ifs and not as layouts. Without SAE's 33 fF to the VDD and VSS spines the SAE chain took 0.73 mW instead of 1.03, but the sense slices took 2.25 mW instead of 2.03, because that coupling had been returning charge to the slices' supply, so the total fell only from 3.69 to 3.62 mW, and read access at tt to 1.46 ns. Without XR's and XT's 21 fF to the rails as well, the total was 3.47 mW. Keeping SAE off the field and shortening the X spines would therefore not bring the drawn slice under 3.0 mW on their own. The rest lies in the trim units' floating nets and middle plates and the drawn devices, which swing with the integrating nodes every decision.

Still open: with the 3.5 um pair the span meets 60 mV at tt and ss_cold but misses it by 3.9 mV at ff_hot, 10.7 mV at sf_cold and 9.6 mV at fs_hot, and the decision at ss_cold misses 1 ns by 0.12 ns. Bit 5's M net still carries 21.9 fF (8.8 fF of it to VSS and 5.9 fF to the units' own middle plates), NRR 18.3 fF and XR 38.4 fF. A 2.5 um pair closes the span on the drawn slice, but only once the configuration judges the drawn slice, and that waits on the drawn slice's power in the macro, which is over the 3.0 mW limit by more than its SAE and X wiring account for.

## Second drawing of the sense slice

The second drawing (layout/sense_slice.py with layout/trim_field.py and layout/latch_band.py) stands the latch band between the two trim fields, the XT field being the XR field turned about the band's centre, with each group of four units beside its switch cell in a corridor of met2 lines. Unless a line says otherwise, trim figures are span / largest step in mV from `signoff sim CONFIG trim --corner CORNER --samples 0`, where CONFIG is signoff/ridge_sense.toml with the sense slice's layout key (a scratch copy of it before b7062be), and decision times are from `signoff sim signoff/sense_slice.toml slice_decision`. What-if lines remove extracted capacitances from the finger-merged netlist and give it to the same bench through the cell's extracted key; they are not layouts.

- **As first drawn (87ff631: 3.5 um pair, 2.3 um tail, the smaller resets of the schematic levers).** 684 fF of wiring on 3,614 um2. XR and XT 43.8 fF each, SAE 6.6 fF, the tail 2.2 fF, NRR and NRT 26 fF, each group's M net about 2.2 fF. With SAE at 17.2 fF a slice, its charge on the extracted slice: 52.0 / 2.62 at tt, 45.6 / 2.43 at ff_hot, and at sf_cold trips giving 40.3 mV, the search at code 32 ending 1.05 mV wide. The span fell short everywhere.
- **Attempt 1 at the span, a 2.5 um pair.** 57.6 mV at ff_hot and 50.5 mV at sf_cold, with a step of 3.32 mV at ff_hot; the tt run stalled at the code 63 to 0 change and was ended. What-ifs on it at sf_cold: without NRR's and NRT's capacitance 56.2 mV, without those of NR and the M nets 62.5 mV with steps of at most 2.43 mV, without those of the units' middle plates 57.8 mV. The off units' floating node (NR with the off groups' M nets, 40 to 60 fF a side) is what costs the span and bends the steps.
- **Attempt 2, switch cells at half width (not kept).** XS and XO of the groups at 2 x 0.42 um and bit 1's at 0.42 um. The 31 to 32 step reached 5.02 mV at tt.
- **Attempt 3, X joined up both edges (kept).** The X sheets of the two groups of a row were strapped across the corridor in every row, so X crossed the slice's input nine times: TH to XT 1.40 fF and RBL to XR 1.35 fF. With the right groups' sheets joined up the right edge and one strap at the band, these fell to 0.56 and 0.53 fF and the span with the 2.5 um pair rose to 70.2 mV at tt and 54.8 mV at sf_cold (63.5 mV for code 63 at ff_hot), while XR and XT grew to 49.4 fF.
- **The decision at ss_cold.** On attempt 3 it took 1.225 ns against 1 ns. Measured from SAE: X at 0.9 V after 0.26 ns, OUTR at half supply after 0.55, OUTRB after 0.72, QS after 0.86, QSB after 1.03 and Q after 1.225 ns. What-ifs: without XR's and XT's capacitance to the rails 1.147 ns, without all of theirs 1.058 ns, without Q's 1.172 ns, so the circuit and not the wiring was short. On the netlist with the devices resized (the schematic beside it resized to match): the Q buffer and its dummy doubled with XSN1 and XRN1 at 0.84 um 1.183 ns, with the tail doubled as well 1.034 ns, tripled 0.999 ns; with the tail tripled and a 3.0 um pair 0.992 ns, a 3.5 um pair 1.009 ns; adding XOUTRP and XOUTTP at 1.26 um and all NOR NMOS at 0.84 um 0.968 ns. The NOR's PMOS stay at 1.68 um, as wide as the row's well allows.
- **Attempt 4, a 6.9 um tail and the output path resized (kept).** Drawn as three 1.15 um fingers a half under the p row's SAE gates, with the pair at 3.0 um: 0.964 ns at ss_cold, 0.643 at tt and 0.479 at ff_hot. The tail's overdrive strengthens the trim: with the 2.5 um pair the span became 87.3 / 3.78 at ff_hot and 73.1 / 4.34 at sf_cold with a doubled tail, 101.7 / 4.75 and 83.2 / 4.37 with a tripled one.
- **The threshold remembered the last decisions (mended).** In the XT field Q ran one met2 track from TH's met3 input, 0.44 fF of coupling in Magic's extraction. Each change of Q then reached VREF through the next restore, and TH at the SAE instant carried 1.1 to 1.5 mV of the last two decisions: the trim searches at ff_hot and sf_cold ended 1.04 to 1.44 mV wide, and neither a search keyed on the last decision nor one keyed on the last two could place a cycle inside the bracket. A widened VSS line between the two left Magic's figure at 0.44 fF. Without that one capacitance in the netlist every search ended 0.1 to 0.3 mV wide at sf_cold. Fix: Q runs down the XT field under the left groups' plates, 3.4 um from TH, with met2 jogs in the field's margins; its coupling to TH is gone from the extraction, and the searches end at most 0.30 mV wide at all five corners. With Q 4.7 fF lighter the decision at ss_cold came to 0.897 ns with the 3.0 um pair and 0.890 ns with 3.5 um.
- **Attempt 5 at the step, the pair at 3.5 um (not kept).** With the 3.0 um pair the spans were 96.0 to 97.6 at tt, 91.9 at ss_cold, 87.3 at ff_hot, 74.0 at sf_cold and 77.9 at fs_hot, but the largest steps 5.75, 4.66, 6.37, 3.78 and 3.47 mV. With 3.5 um: 88.6 / 5.69 at tt, 82.2 / 5.20 at ff_hot and 67.3 / 3.50 at sf_cold (b7062be, SAE at 17.2 fF). The largest step is at the 15 to 16 carry, about two mean steps: from code 0 bits 0 to 3 (15 units) move the trip 35.6 mV at tt and bit 4 (16 units) 41.2 mV, so a unit of the low bits is worth about 8% less than one of bit 4's groups. The low bits carry a cell's fixed M wiring on fewer units (bit 0's M net is 2.0 fF for one unit, a group's 2.2 fF for four), and an off unit's weight falls with the floating capacitance around it. Every strength that keeps 60 mV at sf_cold carries that carry past 4 mV, so trim_lsb stays open (signoff/pending); equalising the M wiring a unit across the bits is the next step.
- **Attempt 6, resets that leave no trace of the last decision (kept).** With XNRR and XNRT at 2 um instead of 1 um (the 3.5 um pair), the carries came down to 3.91 mV at tt (31 to 32) and 3.90 mV at ff_hot (15 to 16), but the span fell to 80.9 mV at tt and 59.4 mV at sf_cold, and one search at ff_hot still crossed by 0.25 mV. Adding XRXR and XRXT at 3 um instead of 1.5 um: 58.7 mV at sf_cold; with a 3.25 um pair as well, 61.6 mV at sf_cold and 3.96 mV at tt. The NR node of the drawn slice (26 fF and the off M nets) did not come back to VDD within the cycle with 1 um, and what it kept bent the carries. Kept at b5a2c2b, with the pair at 3.0 um and the SAE pin measured again at 29.0 fF: span 84.2, 81.7, 73.6, 61.5 and 70.8 mV and largest step 4.93 (15 to 16), 3.94, 3.58, 3.30 and 3.17 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot, every search at most 0.30 mV wide; decision 0.898 ns at ss_cold, 0.602 at tt and 0.447 at ff_hot. The span holds, and trim_lsb stays open on the tt carry.
- **Trimmed offset on the extracted slice (open).** The offset bench at tt on b5a2c2b, samples 1 and 2: before calibration 34.8 and -9.3 mV, after it -8.2 mV (code 17) and -6.4 mV (code 33); the first sample's search before calibration also ended 1.09 mV wide. On b7062be, 11 samples at tt in a clean-clone CI run that was stopped early gave 6.5 to 9.7 mV after calibration. On the schematic the worst was 4.23 mV (clean-clone CI of fb24611). The residual has one sign, so calibration, with both inputs from VREF, balances the latch 6 to 8 mV from where a read trips, with the RBL pulled down from VDD. The 6.9 um tail that the decision needs kicks both inputs harder at the decision than the schematic's 2.3 um, so the two conditions part further. Open in signoff/pending.
- **Power.** A slice now draws 770 and 669 fJ a decision reading 1 and 0 and the SAE chain 2588 fJ a cycle (read bench at tt, b7062be), against 624 fJ on the first drawing and 507, 381 and 2214 fJ on the schematic. XR and XT carry 49 fF each, and the tail's gate adds 7 fF to each slice's SAE pin (24.8 fF by charge). In the macro at tt (clean-clone CI run of ff0c67a) the second drawing draws 3.961 mW: sense slices 2.635, SAE chain 0.693, write path 0.463, read decoder 0.103, ladder 0.040 and array 0.027 mW, against 3.695 mW on the first drawing and 2.941 mW on the schematic. SAE's own wiring fell from 38.7 to 7.2 fF a slice and the sense row halved, but the slices' decisions cost more than those levers saved. Power stays open in signoff/pending; no third drawing was run in the macro.

## Integration

- **The trim units' shorting PMOS had no well connection.** VDD was used inside the trim-unit subcircuit without being one of its ports, so ngspice made it a floating local node and the PMOS well floated. With the well at VDD the trim span at tt fell from 87 to 61 mV. Fix: the trim subcircuits take VDD as a port, and the input pair was cut from 16 to 7 fingers of 2 um, which raises the overdrive and with it the trim step. The span is now 66.6 mV at ff_hot and the largest step 3.72 mV at ss_cold.
- **The whole circuit was too large to simulate.** With a switch and a shorting device for every trim unit, 16 separate threshold dummies and 16 input fingers a side, the core held 8,825 transistors, took 7.2 GB and had not finished the macro pattern at tt after 30 minutes. Fix: each trim bit drives its units through one switch and one shorting device of 2^k fingers, the pair and the dummies are single multi-finger devices, and the macro deck selects KLU with a step limit of 200 ps. Parasitics still scale with each bit's weight and each device's mismatch is drawn over its whole area, as its fingers' draws would add up to.
- **The core came out unpowered.** ngspice 45 loses a port named VDD that stands beyond the hundredth place of a subcircuit line, because it matches the vdd parameter there, so the first macro run at tt read every bit wrong with no error. Fix: the core's port list starts with VDD and VSS.
- **Threshold dummies copied the old read stack.** TH carried 16 drains of the first cut's 0.84 um read device after the cell moved to 0.42 um, so the two latch inputs no longer matched. Fix: the dummy copies the 0.42 um drains.

## Power over the limit

- **Power at typical was 4.26 mW against 3.0 mW** (macro at tt, schematic, first cut). A slice took 0.95 to 0.99 pJ a decision from its supply (read bench at tt), about 3.1 mW for 16 latches at 200 MHz, and the SAE chain 2.66 pJ a cycle (0.53 mW). An AC probe put 139 fF on each integrating node at code 32, of which 84 fF was the connected half of the bank, 42 fF the junctions of the trim switches and the shorting devices, and 13 fF the latch itself. Both nodes swing nearly to VSS before SAE ends.
- **Attempt 1, tail cut at the decision.** A series device in the latch's tail, turned off by the NOR of the inverted outputs once either output had fallen, stopped the integrating nodes short of VSS. The energy fell from 954 to 900 fJ reading a 1 and from 988 to 778 fJ reading a 0, the decision slowed by 70 ps at tt, and the trim span at ff_hot fell to 59.2 mV, under the 60 mV limit. Not kept.
- **Attempt 2, series units with floating off units.** Each unit became two 1 x 1 um MIMs in series (1.33 fF), and an off unit was left floating from its node instead of shorted, its bottom plate reset to VDD through one node a side. The node fell to 65 fF and the energy to 689 and 578 fJ (read bench at tt), but the carries grew to 12.4 mV at ff_hot: the shared reset node joined every off unit through a single-finger device, so the junctions loading a floating unit did not scale with its weight. The reset was first gated by PCHB, which stays high during calibration, so off units were never reset there; SAE gates it now.
- **Attempt 3, reset devices scaled with the weight.** The device that joins an off unit to the reset node got 2^k fingers. The steps came back to 2.1 mV at ff_hot and 2.3 mV at ss_cold, at 697 and 654 fJ, but the span at ff_hot fell to 56.0 mV, because a floating unit still loads its node through its junctions.
- **Attempt 4, a smaller input pair.** The pair went from 7 to 3 fingers of 2 um, which raises its overdrive and so the trip shift for a given imbalance, and the node resets from 6 to 3 um. Span 98.2 mV at ff_hot, largest step 3.77 mV, energy 608 and 539 fJ at tt. At sf_cold the step from code 0 to 1 was 9.1 mV: a minimum reset device could not bring the whole off bank of code 0 back to VDD within the cycle with slow PMOS at -40 C. A 1 um reset device gives 2.8 mV there. The macro at tt then drew 3.21 mW: sense slices 2.12, SAE chain 0.45, write path 0.46, read decoder 0.10, ladder 0.04 and array 0.03 mW. Kept until attempt 9.
- **Attempt 5, integrating nodes reset through the latch.** With the node resets removed, the nodes come back only to a threshold below VDD through the cross-coupled NMOS, and a decision drew 407 and 348 fJ instead of 602 and 540 fJ (read bench at tt, one sample). Both nodes still fall to VSS within 0.6 ns of SAE at every pulse width tried (0.58 to 0.74 ns), so the swing, not the pulse, sets the energy. The trim fell apart: with the tail reset to VDD the pair conducts backwards into the nodes at the start of each decision, the mid-code trip moved to 69 mV at tt and 128 mV at ss_cold, and the code 63 search did not converge at any corner. Not kept.
- **Attempt 6, NMOS resets for the nodes and the tail.** The nodes and the tail were reset by NMOS devices from VDD, gated by a local inverse of SAE, so the pair no longer conducts backwards. A decision drew 515 and 345 fJ at tt and the trim at tt was sound (span 77.2 mV, step 2.76 mV), but an NMOS reset never settles: each node creeps towards its level at a rate set by its own capacitance, so the level at the next SAE depends on the code. The step across the major carry grew to 6.33 mV at ss_cold and the span fell to 56.1 mV at sf_cold; with the tail left on its PMOS reset the code 0 search did not converge at ss_cold, and a 4 um pair raised the sf_cold step to 6.53 mV. Not kept.
- **Attempt 7, a shared reset level a threshold below VDD.** Both nodes and the tail were reset through their PMOS devices from one local node held a threshold below VDD by a diode-connected device, so the two nodes always meet the same level whatever the code. A decision drew 398 and 334 fJ at tt, but starting a threshold lower leaves the latch too little headroom when cold: the trim went non-monotonic at ss_cold (steps of 8 to 10 mV at every carry, largest 10.4 mV) and the span fell to 56.1 mV at sf_cold. The same with an NMOS follower gave 393 and 330 fJ and the same failure. Not kept.
- **Attempt 8, a cheaper SAE chain.** A chain with single read-stack copies, starved pulse stages and one shared phase node for the three switches drew 1.86 pJ a cycle instead of 2.52 pJ (read bench at tt). Its switches then opened and closed on different edges from the first cut's, and the inputs were no longer restored to the same level every cycle: during calibration at ss_cold the input difference drifted by 11 mV over 14 cycles, and the trimmed search ended 3.2 mV wide, with the pair-unit slice and with the three-MIM slice alike (offset bench at ss_cold, nominal sample). With the first cut's chain the same three-MIM slice trimmed to 1.52 mV there. Ending the wordline once the tracking copy has run out saved 0.7 V of bitline swing, but the latch's RBL-side node then discharged fully instead, so the slice energy hardly moved (613 to 602 fJ). Not kept; the first cut's chain stays.
- **Attempt 9, three MIMs in series and a smaller pair (kept).** A unit of three 1 x 1 um MIMs in series has a third of the smallest MIM, so the node needs less capacitance for the same step. The span fell to 54 mV at sf_cold with the 6 um pair, so the pair went to two fingers of 1.75 um, which raises the trip shift per unit of imbalance. With 3 um the average step at ff_hot came to 3.27 mV and the largest carry to 4.04 mV. With 3.5 um: span 93.5, 84.2, 80.5 and 97.0 mV and largest step 3.64, 2.91, 2.80 and 3.24 mV at ff_hot, fs_hot, sf_cold and ss_cold (trim bench, first-cut chain), and 507 and 391 fJ a decision at tt (read bench). With the wire loads of the 448 um sense row and the switch buffers below, the macro at tt draws 2.95 mW: sense slices 1.69, SAE chain and its lines 0.62, write path 0.46, read decoder 0.10, ladder 0.04 and array 0.03 mW (`signoff run signoff/ridge_sense.toml`). That meets the 3.0 mW limit but not the 2.7 mW aimed for, and the sense row's long lines cost about 0.15 mW of it. A node reset of 2 um instead of 3 um stopped the code 3 search from converging at ss_cold and was not kept.
- **Switch lines of the 448 um sense row.** With the slice drawn 28 um wide the 16 slices stand in one row, and the PCHB, THB and CALB lines grew from 55 to 133 fF. The first-cut buffers (1.5 and 3 um) then closed the switches too slowly at ss_cold, the inputs were not back at the same level every cycle, and the trim searches at codes 0, 1 and 7 ended about 2 mV wide. Fix: buffers of 3.6 and 7.2 um (3 and 6 um for CALB), which give a span of 94.1 mV and a largest step of 3.07 mV there (trim bench at ss_cold).
- **Schematic levers for the drawn slice, the SAE pin by charge.** On the 224 um row the read bench at tt gave 507.1 and 390.9 fJ a decision and 2930 fJ a cycle for the chain, with each other slice's SAE pin taken as 20.6 fF. One slice's pin takes 15.9 fF of charge over a full SAE edge (a 0 V source in series with the pin, read bench at tt, both edges and both values), and an AC run in the restore phase, which reproduces the PCHB, CALB and THB figures exactly, gives 17.2 fF. With 15.9 fF the same circuit draws 520.8 and 392.0 fJ and 2697 fJ, its read-1 margin at tt falls from 364.6 to 342.1 mV because SAE comes 19 ps earlier, and the faster SAE edge bends the trim: the step from code 0 to 1 is 12.06 mV at ss_cold and the code 4 search at tt does not converge (trim bench, schematic). The figures below use each slice's own pin measured this way.
- **Schematic levers for the drawn slice, tail ended at the decision (not kept).** A series NMOS in the tail, turned off by the NOR of OUTRB and OUTTB, on today's slice. Cut slowly (4.6 um under XTAIL, minimum NOR): 496 and 401 fJ a decision (read bench at tt), because both nodes are already at 0.2 to 0.4 V when the cut lands and the cut's own gate costs about what it saves; span 88.4 mV at tt and 86.1 mV at ss_cold (trim bench). With the pair at 2 x 1.25 um as well: 487 and 386 fJ, span 108.5 mV at tt, but a step of 9.51 mV from code 0 to 1 at ss_cold. Cut fast (2.3 um above XTAIL, NOR of 0.84 um, XOUTRP/XOUTTP at 1.26 um): 458 and 345 fJ, but the decision at tt slowed from 0.21 to 0.27 ns (read bench) and at ss_cold from 0.71 to 0.92 ns (slice_decision, schematic), and the steps went irregular (0.82 mV from code 0 to 1 at tt). With XTAIL at 3.5 um to win the speed back: 473 and 360 fJ, decision 0.24 ns at tt and 0.86 ns at ss_cold (slice_decision), span 88.0, 84.3, 88.0, 71.7 and 72.3 mV and largest step 3.12, 2.78, 3.76 (code 0 to 1), 2.39 and 2.56 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot, and an SAE pin of 17.5 fF instead of 15.9. The cut costs 5 to 15% of the span, which the drawn slice lacks, for about 7% of a decision's energy. Separate inverters for the NOR, so that the output latch's state cannot time the cut, left the same irregular steps; passing SAE to the tail's gate until the decision instead of a series device gave 477 and 387 fJ at 0.29 ns; a 1.5 um tail alone gave 473 and 388 fJ at 0.26 ns.
- **Schematic levers for the drawn slice, smaller reset devices (kept).** XRXR and XRXT from 3 to 1.5 um, XRTAIL from 1.5 to 0.84 um, XROUTR and XROUTT from 0.84 to 0.42 um. The trim at ss_cold still held with 1 um node resets and a 0.42 um tail reset (span 99.7 mV, step 3.31 mV; 82.4 and 2.59 mV at sf_cold) and broke at 0.64 um (31 to 32 carry of -4.35 mV), so 1.5 um leaves room for the drawn node's wiring. XNRR and XNRT at 0.84 um left 13 mV from code 0 to 1 at ss_cold and stay at 1 um. The slice's SAE pin falls from 15.9 to 10.9 fF, the energy a decision only by 1 to 3%, since a reset's size hardly changes its node's swing. With the first cut's SAE driver on the lighter line the steps reached 6.08 mV at tt and 8.2 mV at ss_cold, so XSA3 went to 5.2/10.4 um and XSA2 to 1.7/3.4 um, the first cut's drive per fF. Alone this gives steps of 3.59 mV at tt and 4.56 mV at ff_hot (15 to 16), which the row-line buffers below repair.
- **Schematic levers for the drawn slice, row-line buffers for the 224 um row (kept).** XPCBN/P and XTHBN/P from 3.6/7.2 to 2.4/4.8 um and XCABN/P from 3/6 to 2/4 um, the drive per fF that restored the inputs at ss_cold on the 448 um row, and their NOR3 phase gates from 0.84/2.52 to 0.56/1.68 um. Alone, on the previous slice, the step at ff_hot was 4.14 mV (code 1 to 2). With the smaller resets: span 98.9, 97.0, 91.4, 78.4 and 85.7 mV and largest step 3.24, 3.32, 3.21, 2.67 and 2.95 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot (trim bench, schematic); 507.0 and 381.3 fJ a decision and 2214 fJ a cycle at tt against 520.8, 392.0 and 2697 fJ (read bench), about 1.42 mW for 16 slices and 0.44 mW for the chain against 1.46 and 0.54 mW; decision 0.218 ns at tt and 0.357 ns at ss_cold (0.211 and 0.345 ns before), 0.71 ns at ss_cold on slice_decision as before; read-1 margin 213.7 mV and read-0 margin 99.3 mV at fs_hot, and at least 194.5 and 98.7 mV over 6 mismatch samples there (read bench); trimmed offset 2.38 and 2.54 mV at ss_cold (offset bench, 2 samples; 2.45 and 2.58 mV before); stale row 2 of 2 at tt and ss_cold; drift 1.31 and 2.20 mV at tt (2 samples). The step still moves with the SAE edge: with the pin at 8.7 or 13.1 fF instead of 10.9 the largest step at tt was 3.88 or 4.07 mV, so the SAE driver has to follow the drawn slice's SAE load.
- **Schematic levers for the drawn slice, long-channel pulse chain (not kept).** The 14 loaded stages of the SAE pulse became 4 unloaded stages of 0.42/0.84 um at 0.6 um length, which gave pulses at least as long as before at every corner in a chain of its own. In the slice's benches the chain drew 2073 fJ a cycle instead of 2214 at tt, but the pulse grew by 0.07 ns at tt and 0.19 ns at sf_cold, a read of 1 drew 515 fJ instead of 507, and the long first stage on D8 moved SAE 9 to 19 ps later; the trim held (span at least 78.2 mV, step at most 3.48 mV at the five corners). At 0.55 um: 2072 fJ, 500.4 and 379.9 fJ a decision at tt, but a pulse of 1.057 ns at ss_cold instead of 1.155, where the drawn slice decides slowest. Its trim was not run. Left for when the drawn slice's decision at ss_cold is known.
- **Schematic levers for the drawn slice, wordline ended earlier (not kept).** Ending RWLEN at the tracking delay's output instead of the pulse's end took a read of 1 from 507.1 to 462.4 fJ at tt, but the wordline then began to fall before the SAE instant and the read-1 margin fell from 364.6 to 337.8 mV. Ending it at the fourth pulse stage kept the margin but saved only 8.6 fJ reading 1 and cost 3.9 fJ reading 0, since the RBL-side node then discharges instead, as in attempt 8.

## Simulation time

- **Device bypass broke latch decisions.** With ngspice's bypass option in every simulation, a slice bench ran about a fifth faster and its trip points moved by about 0.1 mV at tt (trim and offset at tt, nominal sample). In the clean-clone CI run of 10dcc39, though, latches stopped resolving in some runs at sf_cold: an offset search ended 1.26 V wide, a read of 0 took 5.3 ns to decide and gave -149 mV of margin, and the model's code 32 search did not converge. Bypass keeps a transistor's last evaluation while its voltages move less than the tolerances, and a latch that starts near balance moves slowly at first. The same runs without bypass gave 1.91 mV trimmed and 96.7 mV of read-0 margin at worst over five samples at sf_cold (`signoff sim signoff/ridge_sense.toml read offset --corner sf_cold --samples 5`). Not kept.
- **Integration options for the macro.** The macro deck at tt was run four times side by side, each with one change to its `.option` line (`signoff sim` on scratch copies of the deck). Against 26.7 min for the deck as it is, trtol=14 took 26.4 min and gave the same figures, vntol=1e-5 with abstol=1e-10 took 25.6 min, and Gear integration took 35.7 min and moved the power from 2.941 to 2.924 mW. None saves enough to matter, so the options stay as they are.
- **Lumping the drawn slice's small couplings.** Magic's netlist of the drawn slice of 32e598b holds 1,947 wiring capacitances, and 1,530 of them (213 of its 532 fF) couple two signal nets. They fall in a tail of 587 under 0.03 fF, 3.5 fF in all, and a cluster of 539 between 0.13 and 0.26 fF that mostly couples the trim units' middle plates to each other and to the M and X nets. Only 29 exceed 1 fF, the largest 3.18 fF. `merge_fingers.py --lump-below` replaces every coupling under a threshold by the same value from each of its two nets to VSS. We ran the macro with each netlist (`signoff sim CONFIG macro --corner CORNER`, with a scratch copy of signoff/ridge_sense.toml that gives the sense slice its layout key and the merged netlist as its extracted one, and with signoff/ridge_sense.toml itself for the schematic). The minutes are wall time of one core, two of these runs at a time beside other jobs on the 8-core machine. The second ss_cold times come from the two extracted netlists run side by side again under a heavier load.

  | Sense slice | Corner | Minutes | Errors | Cal cycles | Access (ns) | Power (mW) | Sense slices (mW) | SAE chain (mW) |
  |---|---|---|---|---|---|---|---|---|
  | schematic | tt | 17.8 | 0 | 14 | 1.209 | 2.941 | 1.690 | 0.620 |
  | extracted layout | tt | 23.3 | 0 | 14 | 1.686 | 3.695 | 2.030 | 1.033 |
  | extracted, lumped under 0.05 fF | tt | 22.5 | 0 | 14 | 1.687 | 3.699 | 2.034 | 1.032 |
  | extracted, lumped under 0.3 fF | tt | 22.7 | 0 | 14 | 1.763 | 3.867 | 2.206 | 1.029 |
  | schematic | ss_cold | 17.8 | 0 | 14 | 1.751 | 2.492 | 1.518 | 0.475 |
  | extracted layout | ss_cold | 25.8, 26.8 | 0 | 14 | 2.547 | 3.048 | 1.729 | 0.819 |
  | extracted, lumped under 0.05 fF | ss_cold | 23.2, 26.5 | 0 | 14 | 2.549 | 3.053 | 1.734 | 0.819 |

  The extracted slice costs a macro run about 5.5 minutes at tt, a third more than the schematic, and 8 to 9 minutes at ss_cold, about half more, although the schematic's ss_cold run met a lighter load. Lumping does not win it back. Under 0.05 fF it saved 0.8 minutes at tt and 0.3 at ss_cold when run beside the unlumped netlist, and it moved no macro figure by more than 6 uW or 2 ps. Under 0.3 fF it took 1,081 of the 1,947 capacitors out of each slice but only 0.6 minutes off the run, while access rose by 77 ps and power by 0.17 mW, nearly all of it in the sense slices' own supply. Between the extracted runs at a corner, the other four supplies moved by under 0.5 uW. Taking capacitors and couplings out of the slice therefore does not pay, and we have not measured where the extracted slice's extra time goes.

  The trim bench rules lumping out as well. At ff_hot (`signoff sim CONFIG trim --corner ff_hot --samples 0`, extracted layout) the span was 56.13 mV without lumping and 54.43, 54.60, 47.30 and 14.04 mV with lumping under 0.02, 0.05, 0.1 and 0.3 fF, with the largest step 2.36, 2.51, 2.47, 2.02 and 1.56 mV. The middle plates float, so these couplings are part of the units' series divider, and moving even the smallest of them to VSS changes it. A scratch netlist that lumped only the 87 couplings under 0.02 fF that touch no middle plate gave 56.12 mV and 2.49 mV, within the search's 0.3 mV resolution, but it takes only 87 of the 1,947 capacitors out of a slice. The Makefile therefore merges without lumping.

## Read-path model

- **Latch noise read 250 mV rms.** With SAE at VDD the latch settles at its balance point with XR and XT near VSS, so the input pair is in triode and the outputs see the input through cross-coupled devices that barely conduct. The .noise run then referred the latch's own noise to the input through almost no gain. Fix: SAE is set part way up, where the node resets hold XR 0.3 V below VDD and the pair is in saturation as early in a decision, and the noise is taken across XR and XT. The estimate is 1.08 mV rms at tt and counts the resets' noise as well.
- **Read-1 swing 7% high in the model.** Starting the stack's full current at the RWL's 50% point gave 381 mV of margin at tt against 356 mV on the transistors. Fix: the stack current is tabulated over RWL as well as RBL and integrated along a straight RWL edge through its measured 10% and 90% times, which gives 353 mV.
- **Bit-error rate at fs_hot over the stretch limit.** The model gave 5.1e-9 against 1e-9 (clean-clone CI of 5d182f7). The minimum read stack's current spreads by 11% over mismatch there, 35.9 mV rms on a mean read-1 margin of 207 mV, and that tail set the rate, while the read-0 side kept 100 mV or more after its three sigmas at every corner. We moved the threshold towards VDD, which trades read-0 margin for read-1 margin, by lengthening the ladder with VREF still three units below VDD, and tried each length on the rows that move with the threshold (scratch configurations that give ref_ladder another schematic, `signoff sim` of model at fs_hot, trim at tt and drift at tt).

  | Ladder units | VREF | Rate at fs_hot | Largest trim step at tt | Drift at tt, two samples |
  |---|---|---|---|---|
  | 43 (first cut) | 0.930 VDD | 5.1e-9 | 3.33 mV | 3.01 mV |
  | 46 | 0.935 VDD | 1.5e-9 | 3.43 mV | 3.97 mV |
  | 48 | 0.9375 VDD | 7.1e-10 | 3.26 mV | 2.14 mV |
  | 50 | 0.940 VDD | 3.6e-10 | 3.45 mV | 8.79 mV |
  | 52 | 0.942 VDD | 1.8e-10 | 4.22 mV | |

  The trim figures for 46, 50 and 52 units and the rates for 46 and 50 units came from runs with device bypass on (see Simulation time). The trip at code 0, with every unit of the RBL side off, moves down as VREF rises while code 1's stays put, so the step between them grows (code 0 at -95.9, -96.3, -97.2 and -98.2 mV for 46 to 52 units). At 50 units the codes calibrated cold at 1.62 V and hot at 1.98 V drifted three codes apart in one sample. Fix: 48 units. The rate is then 7.1e-10 at fs_hot and 1.0e-11 at ss_cold, margin0 88.3 mV at ss_cold and margin1 109.7 mV at fs_hot, the largest trim step 3.26 mV (tt) and the span at least 76.4 mV (sf_cold), and VREF is back within 3.1 mV of its level 8 cycles after sleep at ss_cold (`python3 benches/offset.py --ladder` through a scratch configuration). The ladder draws 21.1 uA at tt instead of 24 uA.
- **Model 37% off the core's read-1 margin at tt.** The model took its RWL edge, SAE instant and comparison read from the one-slice read bench and its threshold from the ladder's operating point. That bench's two-gate row driver put the RWL's 10% and 90% points at 0.238 and 0.319 ns after the CLK rise, where the core's read decoder, with 16 read gates on the row, gives 0.287 and 0.458 ns; and its VREF carried the other 15 slices as a capacitor, so it had none of their threshold switches. In the core those switches kick VREF at each CLK edge, and the slices hold a threshold 133.4 mV below VDD at tt instead of the tap's 112.5 mV. The model and its check shared both stand-ins, so they agreed within 5.35% while the read path as the core builds it (ridge_sense/core_deck.py, at 5f2dc3c) gave mean margins of 140.4 and 288.6 mV against the model's 113.9 and 395.4 mV without its write coupling: core_margin_error_pct 36.99 (`signoff sim signoff/ridge_sense.toml model --corner tt`). Fix: the bench takes the RWL edge, SAE instant, float time, held threshold of each polarity, write bitline steps and the margins to compare from that core run (6bc70d0). The model's swing at tt is then 428.4 mV instead of 509.3 mV, and it meets the core within 3.76% at tt, 2.58% at ff_hot, 3.26% at sf_cold and 4.31% at fs_hot. The same run gives a mean read-1 margin of 136.5 mV at fs_hot, so the bit-error rate there is 1.0e-6 and misses its stretch limit.
- **Out of memory in CI.** The first core read path held the whole array and took 4.2 GB a run. In the clean-clone CI run of 504498b the model bench's core runs started while the five macro runs (4 GB each) were still going, and the kernel's OOM killer ended the core run at ss_cold and the macro at sf_cold, so function, read access and calibration had no value there. Fix: the core run keeps each cell's read stack and write access devices, with the storage nodes on the rails of the values they hold, and every column and row wire, which peaks at 3.4 GB (`/usr/bin/time` on the deck's first 3 ns at tt). With the read stacks alone it peaked at 3.0 GB, but the write bitlines then lost the access devices' junctions and the write coupling term fell from 1.73 to 0.63 mV at tt. The run waits to start until 4.6 GB are available, under a lock held while it takes its memory, and comes last in the model bench.

