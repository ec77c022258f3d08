# ridge-sense

ridge-sense is a 256-bit register-file macro (16 words of 16 bits) in SKY130 for the descriptor queues of a network switch. It does one read and one write, to different rows, in every 5 ns cycle at 1.62 to 1.98 V and -40 to 85 C. The bit cell is a conventional 8T cell with a single-ended read bitline (RBL). Each RBL is sensed by a StrongARM latch against a threshold 0.93 VDD from a resistor ladder. Every latch trims out its own offset at power-up with a 6-bit MIM bank on its integrating nodes, driven by a successive-approximation search in SystemVerilog (ridge_cal), so a small bitline swing is enough to read.

```
   RA[3:0] RE            WA[3:0] WE             D[15:0]
       | (latches)           | (flip-flops)        | (flip-flops)
 +-----+------+       +------+------+       +------+------+
 | read row   |       | write row   |       | write       |
 | decoder    |       | decoder     |       | drivers x16 |
 +-----+------+       +------+------+       +--+-------+--+
       | RWL[15:0]           | WWL[15:0]       |WBL    |WBLB
       v                     v                 v       v
             +-------------------------------------------+
             |        16 x 16 array of 8T cells          |
             +---------------------+---------------------+
                                   | RBL[15:0]
 +---------+  VREF  +--------------+----------------------+
 | ladder  |------->| 16 sense slices: precharge, cal and |---> Q[15:0]
 +---------+        | threshold switches, StrongARM with  |
 CLK -> SAE chain ->| 6-bit trim bank, output latch       |
                    +------+------------------------+-----+
                           ^ TRIM[95:0]             | Q as decisions
                    +------+------------------------v-----+
                    | ridge_cal: SAR calibration (RTL)     |---> CAL_DONE
                    +--------------------------------------+
```

## Results

All figures are from `signoff run -j 5 signoff/ridge_sense.toml` on this change (the second half of `make test`). Every block is simulated as transistors from its SPICE netlist with estimated wire loads; nothing is extracted yet. "Transistors with logic" means the core with ridge_cal co-simulated through d_cosim.

| Row | Limit | Worst | Where | Kind |
|---|---|---|---|---|
| Bit errors, pattern written and read back | 0 | 0 | all five corners | transistors with logic |
| Read access, clock to valid Q | at most 3.0 ns | 2.00 ns | ss_cold | transistors (slice not yet drawn) |
| Calibration done after reset | at most 40 cycles | 14 cycles | all five corners | transistors with logic |
| Sense offset after calibration, 12 samples a corner | at most 5 mV | 3.40 mV | ff_hot | transistors |
| Sense offset before calibration, 12 samples a corner | reported | 23.1 mV | | transistors |
| Trim span, the smaller sign | at least 60 mV | 66.6 mV | ff_hot | transistors |
| Trim step (project row) | at most 4 mV | 3.72 mV | ss_cold | transistors |
| Hold SNM, 30 samples a corner | at least 200 mV | 475 mV | sf_cold | schematic |
| Write margin, both polarities, -40 and 85 C | at least 200 mV | 416 mV | fs_hot, 85 C | schematic |
| Power at tt, checkerboard read and write every cycle | at most 3.0 mW | 4.26 mW (missed) | tt | transistors |
| Standby current (stretch) | at most 2 uA | 34.7 uA (missed) | ff_hot | transistors |
| Offset after a move across temperature and supply with codes held (project row) | at most 5 mV | 3.63 mV | tt | transistors |
| Near-balanced calibration decisions reaching Q (project row) | 2 of 2 | 2 of 2 | tt, ss_cold | transistors |

The read-path model, the logic's own bench and flow, the drawn slice and the planted faults are not built yet, and are listed in signoff/pending with the power and standby rows.

## Set-up

Two commands, from the project's root:

```
make tt      # the whole circuit at typical: calibration, checkerboard, sleep and wake
make test    # pytest, then signoff run on each configuration in signoff/
```

`.ci/run` installs the Python packages in build/venv and runs `make test`. The project needs `signoff`, the sign-off tool installed on these machines, together with ngspice (with d_cosim and Icarus's ivlng), Icarus Verilog, Verilator and the sky130A PDK under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. Until then the run ends in SIGNOFF OPEN, and every item still open is listed with its reason in signoff/pending.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One block a file, SPICE on nfet_01v8 and pfet_01v8. rf_array.spice and ridge_sense.spice are typed out by the scripts beside them |
| rtl/ | ridge_cal.sv and its d_cosim wrapper |
| benches/ | ngspice decks and command benches; macro.sp is typed out by macro.py |
| ridge_sense/ | Measurement code: SNM, write margin, trip-point searches |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| signoff/ | The configuration, the locked limits and the pending list |
| doc/ | The design review table and the design failures |

## Ports

| Port | Dir | Function |
|---|---|---|
| CLK | in | 200 MHz, 50% duty. The rising edge starts the read and the write |
| RST_N | in | Low resets ridge_cal. Its release starts calibration |
| RE, RA[3:0] | in | Read enable and row, latched while CLK is low |
| WE, WA[3:0], D[15:0] | in | Write enable, row and data, captured on the CLK rise |
| SLEEP | in | High with CLK stopped low: ladder off. After it falls, RE stays low for 8 cycles |
| Q[15:0] | out | Read data, held until the next read. Decisions during calibration |
| CAL_DONE | out | High once every trim code is set |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Macro pattern

The whole-circuit bench (benches/macro.sp, typed out by benches/macro.py) runs the core with ridge_cal co-simulated through d_cosim. Every pin is driven through 500 ohm with 100 ps edges, and the supply ramps from 0 V over 10 ns. The pattern is:

- RST_N rises a quarter cycle before the second CLK rise, and 16 cycles are left for calibration.
- 32 cycles of checkerboard and its inverse: each cycle writes row k and reads back row k - 1, so every row is written and read with both values and every stored 1 is overwritten by a 0 and read.
- One cycle with WE low, the last row still on WA and inverted data on D.
- SLEEP for 3 cycles with CLK stopped low.
- 8 wake cycles with RE low, of which the first writes a word whose D changes 0.15 ns after the CLK rise, and the second drops WE with another row on WA and inverted data.
- Reads of the row written during the wake, of the last checkerboard row and of row 0.

Q is sampled 0.2 ns before each following CLK rise. access_ns is printed for every read that changes a bit, and power_mw is the average supply power over the checkerboard cycles, less the first.

The first full pattern ran 71 cycles and took 19.5 minutes of CPU at tt. To shorten it, the calibration wait went from 18 to 16 cycles, the sleep from 6 to 3 cycles, the second write-port case after the last write and the late-D write were folded into the wake time, and the idle cycle at the end was dropped (63 cycles in all). What remains is the least that covers calibration, the checkerboard and its inverse on every row, and the sleep and wake sequence.
