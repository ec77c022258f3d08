# ridge-sense datasheet

ridge-sense is a 256-bit register-file macro, 16 words of 16 bits, in SKY130 at transistor level. It does one read and one write, to different rows, in every 5 ns cycle from 1.62 to 1.98 V and -40 to 85 C. The bit cell is an 8T cell with a single-ended read bitline. Each bitline is sensed by a StrongARM latch against a threshold of 0.93 VDD, and every latch trims its own offset at power-up with a 6-bit MIM bank driven by an on-chip successive-approximation search (ridge_cal).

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

A read and a write of the same row in one cycle give undefined Q. RE, RA, WE, WA and D must be steady from the falling edge before a rise until that rise. The macro bench holds D steady for 0.15 ns after the rise, and a change after that time does not reach the written word.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Junction temperature | -40 to 85 C |
| Clock | 200 MHz, 50% duty |
| Process corners simulated | tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ff_hot (1.98 V, 85 C, low R and C), sf_cold (1.62 V, -40 C), fs_hot (1.62 V, 85 C) |

## Performance

Every figure below is from RUN_MAIN unless the table names another run. "Schematic" means the hand-written netlists with their junction areas and the floor plan's wire loads, "transistors with logic" means the whole core with ridge_cal co-simulated through d_cosim, and "model" means the read-path model with parameters from the same run's transistor benches.

PERFORMANCE_TABLE

## Power

Power at tt is POWER_TT mW with a read and a write of a checkerboard every cycle (macro at tt). It splits by supply ammeter as follows.

| Part | Power |
|---|---|
| 16 sense slices with their bitline and threshold restore | 1.690 mW |
| SAE chain and the sense row's SAE, PCHB, THB and CALB lines | 0.620 mW |
| Write path (write decoder and 16 write drivers) | 0.462 mW |
| Read decoder and read wordlines | 0.103 mW |
| Reference ladder | 0.043 mW |
| Array | 0.026 mW |

The split is from `signoff run -j 5 signoff/ridge_sense.toml` on the tree of the power repair, whose macro total (2.946 mW) the later runs repeat within 0.01 mW. ridge_cal's own power after CAL_DONE is not in these figures, because the macro simulates it as logic.

## Calibration

After RST_N rises, ridge_cal holds CAL high. The read wordlines and the bitline precharge are then off, each calibration switch ties its RBL to the threshold while CLK is low, and every latch fires on equal inputs. The search starts at code 32 and tries each of the six bits from the MSB, two cycles a bit. It samples the 16 decisions on the CLK rise and changes codes only while CLK is low. CAL_DONE rises CAL_CYCLES cycles after the RST_N release, and the logic's clock then stops.

The trim code is offset binary. Bit k switches 2^k units, each three 1 x 1 um cap_mim_m3_1 in series, onto the RBL side when set and onto the threshold side when clear, so the connected capacitance is the same at every code. The trim transfer is in the plot below. The codes are held through temperature and supply moves: a bank calibrated at -40 C and 1.62 V and read at 85 C and 1.98 V, or the reverse, keeps its offset within DRIFT mV.

## Sleep and wake

SLEEP may rise only with CLK stopped low. The ladder's footer then opens and VREF rises to VDD, and the standby current at ff_hot is STANDBY uA, most of it leakage of the array, decoders and write drivers, which have no power gating. After SLEEP falls, RE must stay low for 8 cycles while VREF settles. The macro bench sleeps for 3 cycles, wakes for 8 with a write in the first, and then reads back with no error at every corner.

## Known limits

KNOWN_LIMITS

## Plots

![Hold butterfly at the worst corner](hold_butterfly.png)

![Trim transfer](trim_transfer.png)

![Read waveforms](read_waveforms.png)

![Offset before and after trim](offset_trim.png)

![Sense slice layout](sense_slice_layout.png)

The first four plots are drawn by doc/plots.py (`make plots`) from the run named in their captions, and the layout plot by layout/sense_slice_png.py from the drawn slice.
