# ridge-sense datasheet

ridge-sense is a 256-bit register-file macro, 16 words of 16 bits, in SKY130 at transistor level. It does one read and one write, to different rows, in every 5 ns cycle from 1.62 to 1.98 V and -40 to 85 C. The bit cell is an 8T cell with a single-ended read bitline. Each bitline is sensed by a StrongARM latch against a threshold of 0.94 VDD, and every latch trims its own offset at power-up with a 6-bit MIM bank driven by an on-chip successive-approximation search (ridge_cal).

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | 200 MHz, 50% duty. The rising edge starts the read and the write |
| RST_N | in | Low resets ridge_cal. Its release starts calibration |
| RE, RA[3:0] | in | Read enable and row, latched while CLK is low |
| WE, WA[3:0], D[15:0] | in | Write enable, row and data, captured on the CLK rise |
| SLEEP | in | High with CLK stopped low turns the threshold ladder off |
| Q[15:0] | out | Read data, held until the next read. Latch decisions during calibration |
| CAL_DONE | out | High once every trim code is set |
| VDD, VSS | supply | 1.62 to 1.98 V |

A read and a write of the same row in one cycle give undefined Q. Input setup and hold times are not characterised yet. The macro bench sets every input at the CLK fall before the rise that uses it, through 500 ohm with 100 ps edges, and in one write it changes D 0.15 ns after the rise, where the word present at the rise is the one read back.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Junction temperature | -40 to 85 C |
| Clock | 200 MHz, 50% duty |
| Process corners simulated | tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ff_hot (1.98 V, 85 C, low R and C), sf_cold (1.62 V, -40 C), fs_hot (1.62 V, 85 C) |

## Performance

Every figure below is from the clean-clone CI run of commit f655dcc (`bash .ci/run`, whose `make test` calls `signoff run -j 8` on each configuration) unless the table names another run. That run ended SIGNOFF OPEN, every failed item being in the project's pending list. "Schematic" means the hand-written netlists with their junction areas and the floor plan's wire loads. "Extracted slice" means the drawn sense slice extracted by Magic with C-only parasitics and its fingers merged, which every bench that lists the slice simulates. "Transistors with logic" means the whole core with ridge_cal co-simulated through d_cosim, and "model" the read-path model with parameters from the same run's transistor benches.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Bit errors, pattern written and read back, typical alone | 0 | 0 | tt | transistors with logic, extracted slice |
| Bit errors, pattern written and read back | 0 | 0 | every corner | transistors with logic, extracted slice |
| Read access, clock to valid Q | at most 3.0 ns | 2.194 ns | ss_cold | transistors with logic, extracted slice |
| Calibration done after reset | at most 40 cycles | 14 cycles | every corner | transistors with logic, extracted slice |
| Sense offset after calibration, 12 samples a corner | at most 5 mV | 10.25 mV (missed) | ff_hot sample 1 | extracted slice; 2 of 60 samples gave no value |
| Sense offset before calibration, 12 samples a corner | reported | no value in 2 samples | | extracted slice |
| Trim span, the smaller sign | at least 60 mV | 64.43 mV | sf_cold | extracted slice |
| Trim span on the read path as the core builds it (project row) | at least 60 mV | 62.43 mV | sf_cold | transistors, the core's read path, extracted slice |
| Trim step, largest across the carries (project row) | at most 4 mV | 4.21 mV (missed) | tt | extracted slice |
| Hold SNM, 30 samples a corner | at least 200 mV | 474.6 mV | sf_cold sample 18 | schematic |
| Write margin, both polarities, -40 and 85 C | at least 200 mV | 415.7 mV | fs_hot, 85 C | schematic |
| Power at tt, checkerboard read and write every cycle | at most 3.0 mW | 4.119 mW (missed) | tt | transistors with logic, extracted slice |
| Read bit-error rate at the 3.0 ns access (stretch) | at most 1e-9 | 2.6e-8 (missed; 1.8e-9 at ss_cold) | fs_hot | model on the core's read path |
| Standby current (stretch) | at most 2 uA | 52.4 uA (missed) | ff_hot | transistors, extracted slice |
| Model against transistors, RBL margin at the sense instant | at most 10% | 5.24% | tt | model and the core's read path, extracted slice |
| Model against the read path as the core builds it (project row) | at most 10% | 5.24% | tt | model and the core's read path, extracted slice |
| Read-0 margin less residual and three sigmas (project row) | at least 40 mV | 88.5 mV | fs_hot | model on the core's read path |
| Read-1 margin less residual and three sigmas (project row) | at least 40 mV | 67.7 mV | fs_hot | model on the core's read path |
| Read-1 margin at the sense instant, 12 samples a corner (project row) | at least 40 mV | 208.3 mV | fs_hot sample 5 | one-slice read bench, extracted slice |
| Read-0 margin at the sense instant, 12 samples a corner (project row) | at least 40 mV | 94.4 mV | fs_hot sample 7 | one-slice read bench, extracted slice |
| Highest unselected WWL during a write, 12 samples (project row) | at most 200 mV | 1.61 mV | ff_hot sample 9 | schematic |
| Offset after a move across temperature and supply, codes held (project row) | at most 5 mV | 23.55 mV (missed) | tt sample 1 | extracted slice |
| Near-balanced calibration decisions reaching Q (project row) | 2 of 2 | 2 of 2 | tt, ss_cold | extracted slice |
| Calibration testbench failures, Icarus and Verilator | 0 | 0 | | logic |
| Unknown outputs after reset, Icarus | 0 | 0 | | logic |
| Routing violations of ridge_cal | 0 | 0 | | routed logic |
| Setup slack of ridge_cal at 200 MHz, 5% derate | at least 0 ns | 0.108 ns | ss_100C_1v60 | routed logic |
| Hold slack of ridge_cal | at least 0 ns | 0.149 ns | ff_n40C_1v95 | routed logic |
| Slice decision time, SAE to Q with 20 mV at the input (project row) | at most 1.0 ns | 0.898 ns | ss_cold | extracted slice |

The slice's decision time (0.602 ns at tt, 0.447 ns at ff_hot) is from signoff/sense_slice.toml in the same CI run, on the drawn slice extracted with C-only parasitics. The model takes its timing, threshold and comparison from the read path as the core builds it (ridge_sense's own netlist with the read decoder, SAE chain, ladder, array and 16 extracted slices, row 0 read every cycle), whose mean margins are 113.2 and 294.3 mV at tt and 101.2 and 150.3 mV at fs_hot (read 0 and read 1). The trim span on that read path comes from the core trim bench, with all 16 slices on the ladder and the codes settled before the search: 84.02, 82.57, 72.11, 62.43 and 69.15 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot. The read-margin rows come from the one-slice read bench, whose row driver and VREF load stand in for the core's; its read-1 figures run high against the core's read path. Every row that misses is open in signoff/pending with its figure. The schematic slice met every row in the clean-clone CI run of fb24611.

## Power

Power at tt is 4.119 mW on the extracted slice with a read and a write of a checkerboard every cycle (macro at tt), against 3.0 mW. It splits by supply ammeter as follows.

| Part | Extracted slice (f655dcc) | Schematic slice (fb24611) |
|---|---|---|
| 16 sense slices with their bitline and threshold restore | 2.668 mW | 1.690 mW |
| SAE chain and the sense row's SAE, PCHB, THB and CALB lines | 0.704 mW | 0.620 mW |
| Write path (write decoder and 16 write drivers) | 0.463 mW | 0.462 mW |
| Read decoder and read wordlines | 0.103 mW | 0.103 mW |
| Reference ladder | 0.153 mW | 0.039 mW |
| Array | 0.027 mW | 0.026 mW |

The split is from the per-supply ammeters of the macro at tt in each CI run. ridge_cal's own power after CAL_DONE is not in these figures, because the macro simulates it as logic. A drawn slice draws 770 and 669 fJ a decision reading 1 and 0 at tt (read bench on the slice of b7062be), against 507 and 381 fJ on the schematic: its integrating nodes carry 49.5 fF of wiring each, and the 6.9 um tail and the 3 um node resets that the decision time and the trim need add to the charge of every decision.

## Calibration

After RST_N rises, ridge_cal holds CAL high. The read wordlines and the bitline precharge are then off, each calibration switch ties its RBL to the threshold while CLK is low, and every latch fires on equal inputs. The search starts at code 32 and tries each of the six bits from the MSB, two cycles a bit. It samples the 16 decisions on the CLK rise and changes codes only while CLK is low. CAL_DONE rises 14 cycles after the RST_N release, and the logic's clock then stops.

The trim code is offset binary. Bit k switches 2^k units, each three 1 x 1 um cap_mim_m3_1 in series, onto the RBL side when set and onto the threshold side when clear, so the connected capacitance is the same at every code. The trim transfer is in the plot below. The codes are held through temperature and supply moves. A bank calibrated at -40 C and 1.62 V and read at 85 C and 1.98 V, or the reverse, moves its offset by up to 23.6 mV on the extracted slice (drift bench at tt, two samples), which fails the project's 5 mV row.

## Sleep and wake

SLEEP may rise only with CLK stopped low. The ladder's footer then opens and VREF rises to VDD, and the standby current at ff_hot is 52.4 uA on the extracted slice. By supply pin it is 42.7 uA in the 16 sense slices, 5.0 uA in the write path, 1.8 uA in the SAE chain, 1.8 uA in the read decoder, 0.95 uA in the array and 0.04 uA in the ladder (standby bench at ff_hot). Nothing but the ladder is gated. After SLEEP falls, RE must stay low for 8 cycles while VREF settles; the ladder's 1.2 kohm tap brings it back to within 0.001 mV of its level in that time at ss_cold and ff_hot (`python3 benches/offset.py --ladder` through a scratch configuration, design of a258279). The macro bench sleeps for 3 cycles, wakes for 8 with a write in the first, and then reads back with no error at every corner.

## Known limits

- On the extracted slice, power at tt is 4.119 mW against 3.0 mW; the 16 sense slices take 2.668 mW of it and the ladder 0.153 mW.
- On the extracted slice, calibration leaves 5.0 to 10.3 mV of offset (58 of 60 samples; the other 2 give no value), and 23.6 mV after the move across temperature and supply. The residual has one sign: calibration balances the latch with both inputs at VREF, 6 to 9 mV from where a read trips with the RBL pulled down from VDD.
- On the extracted slice the trim's 15 to 16 step is 4.21 mV at tt and 4.14 mV at ss_cold against the project's 4 mV, while the span holds 64.4 mV at sf_cold.
- The read bit-error rate misses its stretch limit at fs_hot and ss_cold, 2.6e-8 and 1.8e-9 against 1e-9: the core's mean read-1 margin at fs_hot is 150.3 mV and the read stack's 11% spread gives 27.6 mV rms.
- The read-margin rows are measured on the one-slice read bench, whose two-gate row driver and VREF load stand in for the core's; the core's read path gives lower read-1 margins (294.3 mV at tt, nominal, where that bench gave 400.7 mV before the ladder's change). The model's rows, on the core's read path with three sigmas of mismatch and noise, hold at every corner.
- At the MIM corners crossed with the transistor corners (run outside CI on the extracted slice, at a258279), the trim span is 55.05 mV at ff_hot_low_supply and about 43.7 mV at ss_cold_rc_low, and the largest step 7.01 mV at ff_hot_rc_high (doc/corners.md).
- The standby current misses its stretch limit (52.4 uA at ff_hot on the extracted slice). The sense slices leak 42.7 uA of it and the array alone 0.95 uA, so 2 uA would need every block but the array gated in sleep.
- After CAL_DONE, ridge_cal's one flip-flop on the free-running clock and its clock gate draw 12.5 uW at ss_100C_1v60 (report_power on the routed design of the third flow attempt, whose clocking of these two cells the final design keeps), above the plan's 0.01 mW for the calibrated logic.
- The latch noise (1.08 mV rms at tt) is an estimate from .noise, since ngspice has no periodic noise analysis.

The specification's rows among these are open in the project's pending list with their figures.

## Plots

![Hold butterfly at the worst corner](hold_butterfly.png)

![Trim transfer](trim_transfer.png)

![Read waveforms](read_waveforms.png)

![Offset before and after trim](offset_trim.png)

![Sense slice layout](sense_slice_layout.png)

The first four plots are drawn by doc/plots.py (`make plots`) from the run named in their captions, and the layout plot by layout/sense_slice_png.py from the drawn slice.
