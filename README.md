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

The figures in the table are from the clean-clone CI run of commit f655dcc (`bash .ci/run`, whose `make test` calls `signoff run -j 8` on each configuration), which ended SIGNOFF OPEN for signoff/ridge_sense.toml, every failed item being in signoff/pending, and SIGNOFF PASS for signoff/sense_slice.toml. Each figure equals the `signoff sim` run on the design of a258279 that signoff/pending cites. Every block is simulated as transistors from its SPICE netlist with the floor plan's wire loads, except the sense slice: wherever a bench lists it (macro, offset, trim, read, drift, stale, model), it is the drawn slice, extracted by Magic with C-only parasitics and its fingers merged ("extracted" below). "Transistors with logic" means the core with ridge_cal co-simulated through d_cosim. The datasheet (doc/datasheet.md) holds every row, the model's and the logic's included.

| Row | Limit | Worst | Where | Kind |
|---|---|---|---|---|
| Bit errors, pattern written and read back | 0 | 0 | all five corners | transistors with logic, extracted slice |
| Read access, clock to valid Q | at most 3.0 ns | 2.194 ns | ss_cold | transistors with logic, extracted slice |
| Calibration done after reset | at most 40 cycles | 14 cycles | all five corners | transistors with logic, extracted slice |
| Sense offset after calibration, 12 samples a corner | at most 5 mV | 10.25 mV (missed; 2 samples gave no value) | ff_hot sample 1 | extracted slice |
| Sense offset before calibration, 12 samples a corner | reported | no value in 2 samples | | extracted slice |
| Trim span, the smaller sign | at least 60 mV | 64.43 mV | sf_cold | extracted slice |
| Trim span on the read path as the core builds it (project row) | at least 60 mV | 62.43 mV | sf_cold | transistors, core read path, extracted slice |
| Trim step, largest across the carries (project row) | at most 4 mV | 4.21 mV (missed) | tt | extracted slice |
| Hold SNM, 30 samples a corner | at least 200 mV | 474.6 mV | sf_cold sample 18 | schematic |
| Write margin, both polarities, -40 and 85 C | at least 200 mV | 415.7 mV | fs_hot, 85 C | schematic |
| Power at tt, checkerboard read and write every cycle | at most 3.0 mW | 4.119 mW (missed) | tt | transistors with logic, extracted slice |
| Standby current (stretch) | at most 2 uA | 52.4 uA (missed) | ff_hot | transistors, extracted slice |
| Read-1 margin at the sense instant, 12 samples a corner (project row) | at least 40 mV | 208.3 mV | fs_hot sample 5 | extracted slice |
| Read-0 margin at the sense instant, 12 samples a corner (project row) | at least 40 mV | 94.4 mV | fs_hot sample 7 | extracted slice |
| Read-1 margin of the model, less residual and three sigmas (project row) | at least 40 mV | 67.7 mV | fs_hot | model, core read path, extracted slice |
| Read-0 margin of the model, less residual and three sigmas (project row) | at least 40 mV | 88.5 mV | fs_hot | model, core read path, extracted slice |
| Model against transistors at tt | at most 10% | 5.24% | tt | model and core read path, extracted slice |
| Model against the read path as the core builds it at tt (project row) | at most 10% | 5.24% | tt | model and core read path, extracted slice |
| Read bit-error rate (stretch) | at most 1e-9 | 2.6e-8 (missed; 1.8e-9 at ss_cold) | fs_hot | model, core read path |
| Highest unselected WWL during a write, 12 samples (project row) | at most 200 mV | 1.61 mV | ff_hot sample 9 | schematic |
| Offset after a move across temperature and supply with codes held (project row) | at most 5 mV | 23.55 mV (missed) | tt sample 1 | extracted slice |
| Near-balanced calibration decisions reaching Q (project row) | 2 of 2 | 2 of 2 | tt, ss_cold | extracted slice |
| Slice decision time, SAE to Q with 20 mV at the input (project row, signoff/sense_slice.toml) | at most 1.0 ns | 0.898 ns | ss_cold | extracted slice |

The slice's decision time is 0.602 ns at tt and 0.447 ns at ff_hot in the same run. Of the three planted faults (tests/faults/), the wrong SAR bit fails the calibration bench and the exchanged trim sides give a negative span at every corner, so both are caught; the SAE chain two stages short leaves the model's read-1 margin above 40 mV where its bench gives a value, and has no value at ss_cold and fs_hot, so it is not caught and stays open in signoff/pending. On the extracted slice the specification's power and trimmed offset and the project's trim step and drift rows miss. Each is open in signoff/pending with its figure, and doc/failures.md ("Second drawing of the sense slice") holds the attempts. The ladder's 440 ohm units and the 10% wider SAE driver that the trim span in the core needs (see Trim span in the core) took power from 3.961 to 4.119 mW, the worst trimmed offset from 9.62 to 10.25 mV and the drift from 22.33 to 23.55 mV, against the CI run of ff0c67a. The model's rows and the bit-error rate come from the model bench on the read path as the core builds it (see Read-path model). The read-margin rows come from the one-slice read bench, whose two-gate row driver and VREF load stand in for the core's read decoder and other 15 slices: before the ladder's change its nominal reads at tt (in the model bench of 5f2dc3c) gave 105.5 and 400.7 mV, and the core's read path now gives 113.2 and 294.3 mV, so its read-1 figures run high; that bench is open in signoff/pending as read_margin_bench. The schematic slice met every row in the clean-clone CI run of fb24611: power 2.941 mW, trimmed offset 4.23 mV, trim step 3.26 mV, drift 2.25 mV.

Power at tt on the extracted slice splits as follows (per-supply ammeters of the macro at tt in the CI run of f655dcc):

| Part | Extracted slice | Schematic slice (fb24611) |
|---|---|---|
| 16 sense slices with their bitline and threshold restore | 2.668 mW | 1.690 mW |
| SAE chain and the sense row's SAE, PCHB, THB and CALB lines | 0.704 mW | 0.620 mW |
| Write path (write decoder and 16 write drivers) | 0.463 mW | 0.462 mW |
| Read decoder and read wordlines | 0.103 mW | 0.103 mW |
| Reference ladder | 0.153 mW | 0.039 mW |
| Array | 0.027 mW | 0.026 mW |
| Total | 4.119 mW | 2.941 mW |

The attempts that brought the schematic from 4.26 mW are recorded in doc/failures.md under "Power over the limit", and those on the drawn slice under "Second drawing of the sense slice". The three corner crossings outside the locked corners are in doc/corners.md.

## Drawn sense slice

layout/sense_slice.py draws the slice by coordinates with klayout.db, from layout/trim_field.py (a trim field) and layout/latch_band.py (the latch band), on the primitives of layout/shapes.py. The slice is 14.0 um wide (4 column pitches) and 257.8 um tall. From the bottom: the threshold end with the first stage of the trim drivers, the XT field, the latch band, the XR field and the bitline end. The XT field is the XR field turned about the band's centre. Each field holds groups of four series units on shared plates, in rows either side of a corridor of met2 lines, with each group's switch cell beside its plates. Bits 0 and 1 stand in the last period, with bit 2's group beside them. The band holds the StrongARM latch, drawn once and turned for its threshold half, with the input pair between dummy stripes. The second driver stage stands above it, and the output latch and Q buffer below. SAE, PCHB, THB and CALB stay off the fields.

The 16 slices stand in one sense row of 224 um under the array, and each RBL fans out over 98.75 um (cells/ridge_sense.py carries these loads). signoff/sense_slice.toml checks the slice on its own: zero DRC errors on both decks, an LVS match against cells/sense_slice.spice, and the planted open trim unit caught by LVS. Its decision time, SAE to Q with 20 mV at the input, is in the results table. signoff/ridge_sense.toml gives the slice its layout key, and every bench that lists sense_slice simulates the extracted slice. `make extracted` writes that view: Magic's C-only extraction through `signoff extract`, with the parallel fingers merged into devices with m (layout/merge_fingers.py). Small couplings are not lumped. Lumping them was measured on the first drawing, and it saved under a minute of a macro run while moving the trim span (doc/failures.md, Simulation time).

Extracted wiring, first drawing against second (`signoff extract signoff/sense_slice.toml`, first drawing at 32e598b, second at b5a2c2b):

| Net or figure | Plan's target | First drawing | Second drawing |
|---|---|---|---|
| XR and XT | at most 12 fF each | 38.4 and 39.1 fF | 49.5 and 50.0 fF |
| SAE in the slice | at most 10 fF | 38.7 fF | 7.2 fF |
| Tail | at most 2 fF | 8.0 fF | 2.6 fF |
| NRR and NRT | from the draft | 18.3 fF each | 26.1 and 26.6 fF |
| Bit 5's M nets, RBL side | from the draft | 21.9 fF | 18.5 fF, 8 groups of 2.3 fF |
| All wiring | at most 250 fF | 532 fF | 685 fF |
| Area | at most 4,000 um2 | 4,990 um2 (28 x 178.2 um) | 3,614 um2 (14.0 x 257.8 um) |
| Sense row and RBL fan-out | at most half | 448 um and 204 um | 224 um and 98.75 um |

The integrating nodes miss their target. Of XR's 49.5 fF, 19 fF couples X to the units' own middle plates and 7.5 fF to their G plates, both in parallel with the units' own MIMs. 15.8 fF goes to VSS, mostly from the field: the band adds only about 3 fF to each node (Magic on the band alone). The tail is 6.9 um wide for the decision at ss_cold, and carries 2.6 fF. The whole wiring misses as well: the six enable lines run the field's length side by side (111 fF among them, static in a read) and the rails couple 126 fF to each other. SAE, the area, the sense row and the fan-out meet their targets.

What the drawing taught (doc/failures.md, "Second drawing of the sense slice"):

- X strapped across the corridor in every row crossed the input nine times, which took the span. X now climbs both edges of the slice and crosses once, at the band.
- Q beside TH in the XT field coupled each change of Q onto TH, and the restore carried it into VREF. The threshold then held up to 1.5 mV of the last two decisions, and trip searches could not converge. Q now runs under the plates, 3.4 um from TH.
- The extracted nodes slowed the decision to 1.2 ns at ss_cold. The circuit pays for it with a 6.9 um tail and a wider output path.
- The tail's overdrive buys span, but the off units' floating node makes the low bits worth less a unit than bit 4's groups. Every strength that meets the span at sf_cold then takes the 15 to 16 step past 4 mV, so trim_lsb stays open in signoff/pending.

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

benches/model.py computes the RBL margin at the SAE instant, swing minus threshold, from terms that it measures on the transistors in the same run, and compares it with the margins of the read path as the core builds it. That read path (ridge_sense/core_deck.py) is ridge_sense's own netlist: the read decoder, the SAE chain, the ladder and all 16 extracted slices on the shared lines, the write decoder and drivers, and the core's wire loads, with the pins driven as the macro bench drives them and every trim code at 32. The array keeps each cell's ports, its own read stack and its two write access devices, with the storage nodes tied to the rails of the value it holds, and all its column and row wires; the full cells would take the run from 3.4 to 4.2 GB, beside five macro runs of 4 GB in CI. The write port is idle. Row 0 holds 0x5555 and every other row the inverse, so each unselected cell holds the value that hurts its column's read, and row 0 is read in every cycle: eight columns read 1 and eight read 0. The margins are the means over reads 8 to 11, once VREF moves by under 1 mV a read, and D then toggles for two more reads. The terms are:

- from that read path: the RWL's 10% and 90% times and the SAE instant after the CLK rise, the time the RBL floats before SAE, the threshold that each polarity's slices hold when their switches open, and the write bitlines' steps while the RBL floats;
- the read stack's DC current over RBL and RWL, integrated on the RBL's small-signal capacitance along a straight RWL edge through those 10% and 90% times up to the SAE instant;
- the RWL kick through the read device's overlap, from an AC run of one column and its slice;
- the leakage of the 15 unselected cells, each storing the value that hurts the read;
- the write bitlines' coupling to the RBL, 0.4 fF each times its step;
- the read stack's current over 32 mismatch draws;
- the untrimmed offset of three mismatch samples (seeds 1 to 3) and the trim step of the first, from the one-slice trim search, from which the search's residual follows;
- the latch noise, an estimate from .noise with SAE part way up, since ngspice has no periodic noise analysis, and the kT/C frozen on both inputs.

margin0_mv and margin1_mv are the mean margins less the mean trim residual (half a step) and three sigmas of the random terms (read-stack spread on read 1, noise and quantisation on both). ber is the sum of the two polarities' Gaussian tails beyond the mean margins less the same residual. margin_error_pct compares the mean margins without the write coupling, which the core's measured reads do not have, with the core's margins; core_margin_error_pct is the same comparison under the project row model_agreement_core. Figures from `signoff sim signoff/ridge_sense.toml model --corner C` on the design of a258279, which the clean-clone CI run of f655dcc gave again:

| Figure | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| margin0_mv (project row) | at least 40 mV | 98.98 | 93.39 | 102.73 | 92.82 | 88.52 |
| margin1_mv (project row) | at least 40 mV | 194.52 | 96.55 | 322.57 | 281.06 | 67.68 |
| ber (stretch) | at most 1e-9 | 4.8e-19 | 1.8e-9 (missed) | 4.2e-34 | 1.2e-20 | 2.6e-8 (missed) |
| margin_error_pct | at most 10% at tt | 5.24 | 5.36 | 2.30 | 4.60 | 5.17 |
| Core read path, mean margins read 0 and read 1 (mV) | | 113.2, 294.3 | 110.6, 197.7 | 112.0, 421.7 | 106.9, 420.2 | 101.2, 150.3 |
| Threshold held below VDD in the core (mV) | | 105.6 | 103.3 | 107.5 | 100.4 | 94.5 |

The slices hold a threshold from 2.0 mV below the ladder's tap (ss_cold) to 16.3 mV above it, nearer VDD (ff_hot); the tap is 112.5 mV below VDD at tt, 101.3 mV at 1.62 V and 123.8 mV at 1.98 V. The bit-error rate is set by the read-1 tail at fs_hot and ss_cold: at fs_hot the core's mean read-1 margin is 150.3 mV and the minimum read stack's current spreads by 11%, 27.6 mV rms of the 250.1 mV swing, so the tail lies 5.4 sigmas out, and the stretch row misses at both corners. With its terms from the one-slice read bench, whose two-gate row driver raised the RWL about 0.1 ns earlier and whose VREF carried no other slice's threshold switch, the model had agreed with that bench within 5.35% at tt but missed the core's read-1 margin by 37% (doc/failures.md, Read-path model).

## Trim span in the core

benches/core_trim.py measures the trim span on the read path as the core builds it (ridge_sense/core_trim.py): the core deck of the read-path model, with every cell holding 0, row 0 read in every cycle, D low and the trim codes held from the start, 63, 32 and 0 in turn along the row, so that six slices sit at code 63 and five at each of the others, all 16 extracted slices on the ladder, with every other block from its schematic. A current sink on each RBL stands in for the read stack: it flows while RWL0 and PCHB are up and stops as SAE starts to rise, so the RBL holds still through the decision. Nine reads at no sink let VREF and the codes settle; one read at 30 uA gives each column's drop per microampere; then a successive approximation of 10 bits sets each column's drop over 0 to 320 mV, one bit a read. A column's trip is RBL minus TH at the SAE instant, halfway between its nearest read decided 1 and its nearest decided 0, and must be bracketed within 1 mV; the span is the smaller sign of the codes' mean trips, as the one-slice trim bench takes it. The bench also prints the threshold the slices hold below VDD and SAE's 10 to 90% rise. It runs once a corner, 8 to 10 minutes of one core.

The project row trim_span_core holds it to the specification's 60 mV at the five locked corners. Figures from the clean-clone CI run of f655dcc, which equal those of `signoff sim` on the design of a258279:

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| span_mv (project row, at least 60 mV) | 84.02 | 82.57 | 72.11 | 62.43 | 69.15 |
| Threshold held below VDD (mV) | 106.13 | 103.84 | 107.95 | 101.19 | 94.84 |
| Ladder tap below VDD (mV) | 112.5 | 101.3 | 123.8 | 101.3 | 101.3 |
| SAE 10 to 90% rise (ps) | 594.6 | 822.2 | 511.7 | 839.1 | 609.2 |

Every slice at a code gives the same trip within its bracket, since the core's schematic gives the 16 slices the same wire loads. The one-slice trim bench stands the other 15 slices in as capacitors and has none of their threshold switches on VREF, so it gives about 2 mV more span at sf_cold (the results table). How the core came to meet the row is in doc/failures.md (Sense slice, SAE chain and ladder).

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
| ridge_sense/ | Measurement code: SNM, write margin, trip-point searches, the read-path model, and the core's read path for it and for the trim search on the core |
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

The clean-clone CI run of f655dcc took 90.7 minutes on 8 cores with nothing else running: the spec check 67.9 minutes, the three planted faults 21.5 minutes, signoff/sense_slice.toml and the plots under a minute. That of 214ce85 took 60.4 minutes (spec 44.0, faults 15.4): since then the core trim bench adds five core runs of 8 to 10 minutes, which wait for memory until the macro runs end, and the planted fault on the SAE chain, which has its row at every corner now, runs the model bench with its core run at five corners. That of 7ff30a8, before the model bench ran the core's read path, took 49.7 minutes, and the schematic slice's runs took 48 to 57 minutes (fb24611, 2686f30, ff02a0d), against the 30 minutes that the specification aims for.

The five macro runs set the length. Each is one transient of about 4,400 transistors over 67 cycles. With the schematic slice it took 21.8 minutes of one core at tt on its own (11,157 time points, 2,556 of them rejected, 48,590 Newton iterations; `rusage` appended to the macro deck of an earlier CI run). With the extracted slice a run at tt took 23.3 minutes on its own and one at ss_cold 25.8 to 26.8 minutes (first drawing), and the five took 29.5 to 35.0 minutes each beside the other benches in the run of ff0c67a, sf_cold longest. The macro's time-out is 60 minutes, 1.7 times that. While they run, the 60 offset samples share the other three cores at about 2 minutes each. The benches that follow need about 12 minutes more, so on this floor plan and pattern the run cannot come within 30 minutes on 8 cores.

What has been cut so far:

- The model bench sweeps the read stack on its own and takes the 30 unselected cells' leakage from a separate operating point. A corner took 3.6 to 4.7 minutes in the CI run of 5d182f7 and 2.8 to 4.5 minutes in that of ff02a0d, and 1.5 minutes at tt on its own. Its core read path adds 5 to 10 minutes a corner. That run holds 3.4 GB and waits for the memory while the five macro runs hold 4.4 GB each, so it starts once they end, as the core trim bench's runs do, and the planted fault on the SAE chain runs it again at five corners.
- The trim bench's first cycle at each code only sets the push, since the enable lines' step reaches TH through the restore at that decision. A search then takes up to 20 cycles, with each push chosen from the last cycle that followed the same two decisions, so a drifting input is tracked instead of searched again.
- The offset bench stops the untrimmed search, which is only reported, at 0.8 mV and starts the trimmed one 3 mV out, 31 to 33 cycles a sample instead of 34.
- ngspice's device bypass took a fifth off a slice bench but stopped latches from resolving at sf_cold, so it is not used (doc/failures.md, Simulation time).
- Looser Newton tolerances took 4% off the macro at tt, a larger trtol nothing, and Gear integration made it a third slower, so the macro's options stay as they are (doc/failures.md, Simulation time).
