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

Every figure below is from the clean-clone CI run of commit fb24611 (`bash .ci/run`, whose `make test` calls `signoff run -j 8` on each configuration) unless the table names another run. "Schematic" means the hand-written netlists with their junction areas and the floor plan's wire loads, "transistors with logic" means the whole core with ridge_cal co-simulated through d_cosim, and "model" means the read-path model with parameters from the same run's transistor benches.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Bit errors, pattern written and read back, typical alone | 0 | 0 | tt | transistors with logic |
| Bit errors, pattern written and read back | 0 | 0 | every corner | transistors with logic |
| Read access, clock to valid Q | at most 3.0 ns | 1.751 ns | ss_cold | transistors with logic, schematic slice |
| Calibration done after reset | at most 40 cycles | 14 cycles | every corner | transistors with logic |
| Sense offset after calibration, 12 samples a corner | at most 5 mV | 4.23 mV | ff_hot sample 11 | schematic |
| Sense offset before calibration, 12 samples a corner | reported | 36.5 mV | ff_hot sample 3 | schematic |
| Trim span, the smaller sign | at least 60 mV | 76.4 mV | sf_cold | schematic |
| Trim step, largest across the carries (project row) | at most 4 mV | 3.26 mV | tt | schematic |
| Hold SNM, 30 samples a corner | at least 200 mV | 474.6 mV | sf_cold sample 18 | schematic |
| Write margin, both polarities, -40 and 85 C | at least 200 mV | 415.7 mV | fs_hot, 85 C | schematic |
| Power at tt, checkerboard read and write every cycle | at most 3.0 mW | 2.941 mW | tt | transistors with logic |
| Read bit-error rate at the 3.0 ns access (stretch) | at most 1e-9 | 7.1e-10 | fs_hot | model |
| Standby current (stretch) | at most 2 uA | 35.1 uA (missed) | ff_hot | schematic |
| Model against transistors, RBL margin at the sense instant | at most 10% | 1.41% | tt | model and schematic |
| Read-0 margin less residual and three sigmas (project row) | at least 40 mV | 88.3 mV | ss_cold | model |
| Read-1 margin less residual and three sigmas (project row) | at least 40 mV | 109.7 mV | fs_hot | model |
| Read-1 margin at the sense instant, 12 samples a corner (project row) | at least 40 mV | 202.4 mV | fs_hot sample 12 | schematic |
| Read-0 margin at the sense instant, 12 samples a corner (project row) | at least 40 mV | 98.6 mV | fs_hot sample 7 | schematic |
| Highest unselected WWL during a write, 12 samples (project row) | at most 200 mV | 1.61 mV | ff_hot sample 9 | schematic |
| Offset after a move across temperature and supply, codes held (project row) | at most 5 mV | 2.25 mV | tt sample 2 | schematic |
| Near-balanced calibration decisions reaching Q (project row) | 2 of 2 | 2 of 2 | tt, ss_cold | schematic |
| Calibration testbench failures, Icarus and Verilator | 0 | 0 | | logic |
| Unknown outputs after reset, Icarus | 0 | 0 | | logic |
| Routing violations of ridge_cal | 0 | 0 | | routed logic |
| Setup slack of ridge_cal at 200 MHz, 5% derate | at least 0 ns | 0.108 ns | ss_100C_1v60 | routed logic |
| Hold slack of ridge_cal | at least 0 ns | 0.149 ns | ff_n40C_1v95 | routed logic |
| Slice decision time, SAE to Q with 20 mV at the input (project row) | at most 1.0 ns | 1.12 ns (missed) | ss_cold | extracted slice |

The slice's decision time comes from `signoff run signoff/sense_slice.toml` in the clean-clone CI run of ff02a0d, on the drawn slice extracted with C-only parasitics. Every other transistor figure comes from the schematics, because the extracted slice does not yet hold the trim span or the power limit (see the known limits).

## Power

Power at tt is 2.941 mW with a read and a write of a checkerboard every cycle (macro at tt). It splits by supply ammeter as follows.

| Part | Power |
|---|---|
| 16 sense slices with their bitline and threshold restore | 1.690 mW |
| SAE chain and the sense row's SAE, PCHB, THB and CALB lines | 0.620 mW |
| Write path (write decoder and 16 write drivers) | 0.462 mW |
| Read decoder and read wordlines | 0.103 mW |
| Reference ladder | 0.039 mW |
| Array | 0.026 mW |

The split is from the per-supply ammeters of the macro at tt in the same CI run. ridge_cal's own power after CAL_DONE is not in these figures, because the macro simulates it as logic.

## Calibration

After RST_N rises, ridge_cal holds CAL high. The read wordlines and the bitline precharge are then off, each calibration switch ties its RBL to the threshold while CLK is low, and every latch fires on equal inputs. The search starts at code 32 and tries each of the six bits from the MSB, two cycles a bit. It samples the 16 decisions on the CLK rise and changes codes only while CLK is low. CAL_DONE rises 14 cycles after the RST_N release, and the logic's clock then stops.

The trim code is offset binary. Bit k switches 2^k units, each three 1 x 1 um cap_mim_m3_1 in series, onto the RBL side when set and onto the threshold side when clear, so the connected capacitance is the same at every code. The trim transfer is in the plot below. The codes are held through temperature and supply moves: a bank calibrated at -40 C and 1.62 V and read at 85 C and 1.98 V, or the reverse, keeps its offset within 2.25 mV (drift bench at tt, two samples).

## Sleep and wake

SLEEP may rise only with CLK stopped low. The ladder's footer then opens and VREF rises to VDD, and the standby current at ff_hot is 35.1 uA. By supply pin it is 24.7 uA in the 16 sense slices, 5.0 uA in the write path, 2.5 uA in the SAE chain, 1.8 uA in the read decoder, 0.95 uA in the array and 0.05 uA in the ladder (standby bench at ff_hot). Nothing but the ladder is gated. After SLEEP falls, RE must stay low for 8 cycles while VREF settles. The macro bench sleeps for 3 cycles, wakes for 8 with a write in the first, and then reads back with no error at every corner.

## Known limits

- Power at tt is within the specification's 3.0 mW but short of the 10% margin aimed for (2.7 mW). The sense slices take 1.69 mW of it.
- The drawn slice does not yet stand in for the schematic. Extracted, the trim span is 49.3 to 61.6 mV against 60 mV, because the wiring of the floating trim-unit plates and of the integrating nodes adds capacitance that the schematic lacks, and its decision takes 1.12 ns at ss_cold against the project's 1.0 ns. A 2.5 um input pair would bring the drawn slice's span to 60.2 mV or more, but with 16 drawn slices the macro draws 3.69 mW at tt, over the 3.0 mW limit, in wiring that swings with every decision. Read access is therefore judged on the schematic slice with the floor plan's wire loads.
- At the MIM corners crossed with the transistor corners (run outside CI), the trim step reaches 5.37 mV at ff_hot with high-value capacitors and the span falls to 54.0 mV at ss_cold with low-value capacitors.
- The standby current misses its stretch limit (35.1 uA at ff_hot). The sense slices leak 24.7 uA of it and the array alone 0.95 uA, so 2 uA would need every block but the array gated in sleep.
- After CAL_DONE, ridge_cal's one flip-flop on the free-running clock and its clock gate draw 12.5 uW at ss_100C_1v60 (report_power on the routed design of the third flow attempt, whose clocking of these two cells the final design keeps), above the plan's 0.01 mW for the calibrated logic.
- The latch noise (1.08 mV rms at tt) is an estimate from .noise, since ngspice has no periodic noise analysis.

The specification's rows among these, and the drawn slice, are open in the project's pending list with their figures.

## Plots

![Hold butterfly at the worst corner](hold_butterfly.png)

![Trim transfer](trim_transfer.png)

![Read waveforms](read_waveforms.png)

![Offset before and after trim](offset_trim.png)

![Sense slice layout](sense_slice_layout.png)

The first four plots are drawn by doc/plots.py (`make plots`) from the run named in their captions, and the layout plot by layout/sense_slice_png.py from the drawn slice.
