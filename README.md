# ridge-sense

ridge-sense is a 256-bit register-file macro (16 words of 16 bits) in SKY130 for the descriptor queues of a network switch. It does one read and one write, to different rows, in every 5 ns cycle at 1.62 to 1.98 V and -40 to 85 C. The bit cell is a conventional 8T cell with a single-ended read bitline (RBL). Each RBL is sensed by a StrongARM latch against a threshold 0.94 VDD from a resistor ladder. Every latch trims out its own offset at power-up with a 6-bit MIM bank on its integrating nodes, driven by a successive-approximation search in SystemVerilog (ridge_cal), so a small bitline swing is enough to read.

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

The figures in the table are from the clean-clone CI run of commit fb24611 (`bash .ci/run`, whose `make test` calls `signoff run -j 8 signoff/ridge_sense.toml`). Every block is simulated as transistors from its SPICE netlist with the floor plan's wire loads. "Transistors with logic" means the core with ridge_cal co-simulated through d_cosim. The sense slice is drawn, but the extracted slice does not yet stand in for the schematic in these runs (see below). The datasheet (doc/datasheet.md) holds every row, the model's and the logic's included.

| Row | Limit | Worst | Where | Kind |
|---|---|---|---|---|
| Bit errors, pattern written and read back | 0 | 0 | all five corners | transistors with logic |
| Read access, clock to valid Q | at most 3.0 ns | 1.751 ns | ss_cold | transistors with logic, schematic slice |
| Calibration done after reset | at most 40 cycles | 14 cycles | all five corners | transistors with logic |
| Sense offset after calibration, 12 samples a corner | at most 5 mV | 4.23 mV | ff_hot | schematic |
| Sense offset before calibration, 12 samples a corner | reported | 36.5 mV | ff_hot | schematic |
| Trim span, the smaller sign | at least 60 mV | 76.4 mV | sf_cold | schematic |
| Trim step, largest across the carries (project row) | at most 4 mV | 3.26 mV | tt | schematic |
| Hold SNM, 30 samples a corner | at least 200 mV | 475 mV | sf_cold | schematic |
| Write margin, both polarities, -40 and 85 C | at least 200 mV | 416 mV | fs_hot, 85 C | schematic |
| Power at tt, checkerboard read and write every cycle | at most 3.0 mW | 2.941 mW | tt | transistors with logic |
| Standby current (stretch) | at most 2 uA | 35.1 uA (missed) | ff_hot | schematic |
| Read-1 margin at the sense instant, 12 samples a corner (project row) | at least 40 mV | 202 mV | fs_hot | schematic |
| Read-0 margin at the sense instant, 12 samples a corner (project row) | at least 40 mV | 98.6 mV | fs_hot | schematic |
| Read-1 margin of the model, less residual and three sigmas (project row) | at least 40 mV | 109.7 mV | fs_hot | model |
| Read-0 margin of the model, less residual and three sigmas (project row) | at least 40 mV | 88.3 mV | ss_cold | model |
| Model against transistors at tt | at most 10% | 1.41% | tt | model and schematic |
| Read bit-error rate (stretch) | at most 1e-9 | 7.1e-10 | fs_hot | model |
| Highest unselected WWL during a write, 12 samples (project row) | at most 200 mV | 1.61 mV | ff_hot | schematic |
| Offset after a move across temperature and supply with codes held (project row) | at most 5 mV | 2.25 mV | tt | schematic |
| Near-balanced calibration decisions reaching Q (project row) | 2 of 2 | 2 of 2 | tt, ss_cold | schematic |

Power at tt is 2.941 mW, within the 3.0 mW limit but short of the 10% margin that we aim for. It splits as follows (macro at tt, from the per-supply ammeters of the same run):

| Part | Power |
|---|---|
| 16 sense slices with their bitline and threshold restore | 1.690 mW |
| SAE chain and the sense row's SAE, PCHB, THB and CALB lines | 0.620 mW |
| Write path (write decoder and 16 write drivers) | 0.462 mW |
| Read decoder and read wordlines | 0.103 mW |
| Reference ladder | 0.039 mW |
| Array | 0.026 mW |

The attempts that brought it from 4.26 mW are recorded in doc/failures.md under "Power over the limit". The three corner crossings outside the locked corners are in doc/corners.md.

## Drawn sense slice

layout/sense_slice.py draws the slice with klayout.db, 28 um wide (8 column pitches) and 4,990 um2. The 16 slices stand in one row of 448 um under the array, and each RBL fans out over 204 um. signoff/sense_slice.toml checks it on its own (`signoff run signoff/sense_slice.toml`): zero DRC errors on both decks, an LVS match against cells/sense_slice.spice, C-only extraction, and the planted open trim unit caught by LVS. Its decision time, SAE to Q with 20 mV at the input, is 0.73 ns at tt and 0.54 ns at ff_hot, and 1.12 ns at ss_cold against the project's 1 ns row.

Every group of trim units has its switches beside its M plates. The bottom row of the field holds bits 0 to 2, whose fingers stand in a strip across the slice between each group's two units. Every other row holds one bit, whose fingers stand in a cell in a device column between the row's inner column and the axis, so a row's M net is its plates, the met3 between them and a few um to the cell. The extracted slice meets the trim step at every corner, but the span only at tt and ss_cold. With its layout key in a scratch copy of signoff/ridge_sense.toml the trim bench gives:

| Corner | Span (mV, at least 60) | Largest step (mV, at most 4) |
|---|---|---|
| tt | 61.6 | 2.76 |
| ff_hot | 56.1 | 2.36 |
| ss_cold | 61.2 | 2.56 |
| sf_cold | 49.3 | 2.22 |
| fs_hot | 50.4 | 2.08 |

A decision at tt draws 624 fJ reading either value instead of 507 and 391 fJ. An off unit stays in series with its floating M and NR wiring (22 fF on bit 5's M net and 18 fF on NRR), and that wiring still takes much of the span. XR and XT each carry about 38 fF, which the schematic's node budget lacks and which slows the decision.

The steps now leave room for a stronger trim. With a 2.5 um input pair instead of 3.5 um the drawn slice gives a span of 60.2 to 75.9 mV and steps of at most 3.27 mV at the five corners, but the schematic's step then reaches 6.65 mV at ss_cold. `make extracted` writes the extracted slice with its parallel fingers merged (layout/merge_fingers.py), so that the macro can run on 16 drawn slices. At tt it then reads every bit right, with a read access of 1.69 ns, but draws 3.69 mW against the 3.0 mW limit. SAE carries 38.7 fF of wiring in each slice and the SAE chain takes 1.03 mW instead of 0.62, yet with SAE's and the integrating nodes' couplings to the rails taken out of the netlist the macro still draws 3.47 mW, so the trim units' floating nets and the drawn devices hold most of the excess. The project's configuration therefore still judges the schematic, and the item is open in signoff/pending. doc/failures.md ("Drawn sense slice") has the runs.

![Sense slice layout](doc/sense_slice_layout.png)

## Calibration logic

ridge_cal also has its own testbench, reset test and OpenROAD flow, which run in a few minutes (`make cal` and `make cal-flow`, or `signoff sim signoff/ridge_sense.toml cal_rtl` and `cal_flow`).

The testbench (rtl/bench/ridge_cal_tb.sv) runs under both Icarus and Verilator. Every column has a behavioural latch with its own offset and trim step (2.5 to 4 mV), whose trip point rises by one step per code, and Q is 1 while the trip point lies above the threshold. For each search the bench takes the expected code as the highest code whose trip point is not above the threshold, or code 0 if there is none. It checks every column's final code, CAL_DONE within 16 cycles of the RST_N release, and that the codes hold and the gated clock stays still for 24 cycles after CAL_DONE while Q keeps toggling. The cases are:

- trip points exactly on a code boundary, and 1 uV to either side of it,
- offsets past both ends of the trim span,
- a reset asserted in the middle of four searches, each followed by a fresh search on new offsets,
- 48 searches on random offsets from a fixed seed.

The reset test (rtl/bench/ridge_cal_reset_tb.sv) runs in Icarus. Two copies meet the reset with the clock stopped low and stopped high, stay in reset with the clock running, and then go through a search, a second reset and another search. It counts the output bits (CAL, CAL_DONE and TRIM) that are ever x or z once RST_N is low.

flow/ takes ridge_cal through the stock OpenROAD flow on sky130_fd_sc_hd at 200 MHz, timed at ss_100C_1v60 and ff_n40C_1v95 with 5% derates. The clock gate is OPENROAD_CLKGATE in synthesis, which the flow maps onto sky130_fd_sc_hd__dlclkp, and a latch with an AND gate in simulation. CTS builds a tree on the gated clock only, so the clock gate and the one flip-flop on the free-running clock, which gives CAL and CAL_DONE on the CLK fall, take CLK straight from the port. The decisions arrive 0.5 to 2.0 ns after the CLK rise. The codes must reach the port by the next rise, and CAL 0.3 ns before it, because the read decoder's latch closes at the rise.

| Row | Limit | Figure | Kind |
|---|---|---|---|
| Testbench failures, Icarus and Verilator together | 0 | 0 | logic |
| Unknown outputs after reset | 0 | 0 | logic |
| Routing violations | 0 | 0 | routed logic |
| Setup slack, slow and fast | at least 0 ns | 0.108 ns (slow) | routed logic |
| Hold slack, slow and fast | at least 0 ns | 0.149 ns (fast) | routed logic |

The figures are from `python3 flow/cal_flow.py`, which takes 3 to 8 minutes with two cores. The worst setup path is a code bit into its port at the slow corner. After CAL_DONE the flip-flop on the free-running clock draws 7.0 uW and the clock gate 5.5 uW at ss_100C_1v60 (report_power on the routed design of the third attempt), together above the 0.01 mW that the plan allows ridge_cal once calibrated.

## Read-path model

benches/model.py computes the RBL margin at the SAE instant, swing minus threshold, from terms that it measures on the transistors in the same run, and compares it with a read of the same slice, column and SAE chain. The terms are:

- the read stack's DC current over RBL and RWL, integrated on the RBL's small-signal capacitance along the measured RWL edge up to the measured SAE instant;
- the threshold below VDD from the ladder, and the RWL kick through the read device's overlap;
- the leakage of the 15 unselected cells, each storing the value that hurts the read;
- the write bitlines' coupling to the RBL with a write of new data in the same cycle;
- the read stack's current over 32 mismatch draws;
- the untrimmed offset of three mismatch samples (seeds 1 to 3) and the trim step of the first, from which the search's residual follows;
- the latch noise, an estimate from .noise with SAE part way up, since ngspice has no periodic noise analysis, and the kT/C frozen on both inputs.

margin0_mv and margin1_mv are the mean margins less the mean trim residual (half a step) and three sigmas of the random terms (read-stack spread on read 1, noise and quantisation on both). ber is the sum of the two polarities' Gaussian tails beyond the mean margins less the same residual. margin_error_pct compares the mean margins, with nothing subtracted, with the transistors' margins. Figures from the same CI run (the bench takes 1.5 minutes of one core at tt on its own, and 2.8 to 4.5 minutes a corner in CI):

| Figure | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| margin0_mv (project row) | at least 40 mV | 104.6 | 88.3 | 118.2 | 90.1 | 94.1 |
| margin1_mv (project row) | at least 40 mV | 245.2 | 161.2 | 344.8 | 354.6 | 109.7 |
| ber (stretch) | at most 1e-9 | 2.4e-20 | 1.0e-11 | 4.0e-33 | 4.9e-22 | 7.1e-10 |
| margin_error_pct | at most 10% at tt | 1.41 | 3.42 | 1.63 | 2.76 | 2.17 |

The bit-error rate at fs_hot is set by the read-1 tail: the minimum read stack's current spreads by 11% there, which gives 35.9 mV rms against a mean margin of 219 mV. The threshold sits at 45/48 of VDD rather than the first cut's 40/43, which moved about 10 mV of margin from the read-0 side to the read-1 side at 1.62 V and brought the rate there from 5.1e-9 to 7.1e-10 (doc/failures.md, Read-path model).

## Set-up

Two commands, from the project's root:

```
make tt      # the whole circuit at typical: calibration, checkerboard, sleep and wake
make test    # pytest, then signoff run on each configuration in signoff/
```

`.ci/run` installs the Python packages in build/venv and runs `make test`. The project needs `signoff`, the sign-off tool installed on these machines, together with ngspice (with d_cosim and its vlnggen script), Verilator and g++ for the co-simulated logic, Icarus Verilog, Yosys and OpenROAD with its flow scripts under FLOW_HOME for the calibration logic, KLayout, Magic, Netgen and the sky130A PDK under PDK_ROOT. The layout script needs the klayout Python module, which `.ci/run` installs. Only a run whose last line is SIGNOFF PASS is signed off. Until then the run ends in SIGNOFF OPEN, and every item still open is listed with its reason in signoff/pending.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One block a file, SPICE on nfet_01v8 and pfet_01v8. rf_array.spice and ridge_sense.spice are typed out by the scripts beside them |
| rtl/ | ridge_cal.sv and its d_cosim wrapper, built into a library by Verilator, and its testbenches in rtl/bench/ |
| flow/ | The OpenROAD flow of ridge_cal, its configuration and SDC |
| benches/ | ngspice decks and command benches; macro.sp and write_race.sp are typed out by the scripts beside them |
| ridge_sense/ | Measurement code: SNM, write margin, trip-point searches |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| layout/ | The drawn sense slice (klayout.db), its PNG script and the finger merge of its extraction |
| signoff/ | The configurations, the locked limits, the pending list and the corner crossings |
| doc/ | The datasheet and its plot script, the design review table, the design failures, the corner crossings and the plots |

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

## CI run time

The clean-clone CI run of commit fb24611 took 56.5 minutes on 8 cores and 403 CPU minutes, against the 30 minutes that we aim for. The spec check took 47.3 minutes, the three planted faults 7.6 minutes and the sense slice's own configuration under a minute. A second clean-clone run, of commit 2686f30, gave identical figures in 48.0 minutes and 340 CPU minutes (spec 40.1, faults 6.5), so the length moves by several minutes with the machine's load alone. The clean-clone run of ff02a0d, with the redrawn slice, gave the same spec figures again in 50.4 minutes and 356 CPU minutes (spec 42.0, faults 7.0).

The five macro runs set the length. Each is one transient of about 4,400 transistors over 67 cycles. At tt it takes 11,157 time points (2,556 of them rejected) and 48,590 Newton iterations, about 19 ms each in device evaluation and 3 ms in KLU, 21.8 minutes of one core on its own (`rusage` appended to the macro deck of an earlier CI run). Five of them beside the other benches took 31 to 35 minutes each in the run above, the cold corners longest. While they run, the 60 offset samples share the other three cores at about 2 minutes each. The benches that follow need about 12 minutes more, so on this floor plan and pattern the run cannot come within 30 minutes on 8 cores.

What has been cut so far:

- The model bench sweeps the read stack on its own and takes the 30 unselected cells' leakage from a separate operating point. A corner took 3.6 to 4.7 minutes in the CI run of 5d182f7 and 2.8 to 4.5 minutes in the run above, and 1.5 minutes at tt on its own.
- The trim bench counts the first cycle at each code as a bound of its bracket, which takes it from 102 to 87 cycles at tt with trip points within 0.2 mV of before.
- The offset bench stops the untrimmed search, which is only reported, at 0.8 mV and starts the trimmed one 3 mV out, 31 to 33 cycles a sample instead of 34.
- ngspice's device bypass took a fifth off a slice bench but stopped latches from resolving at sf_cold, so it is not used (doc/failures.md, Simulation time).
- Looser Newton tolerances took 4% off the macro at tt, a larger trtol nothing, and Gear integration made it a third slower, so the macro's options stay as they are (doc/failures.md, Simulation time).
