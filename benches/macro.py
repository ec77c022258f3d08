ROWS = 16
COLUMNS = 16
TRIM_BITS = 6

PERIOD_NS = 5.0
EDGE_NS = 0.1
SUPPLY_RAMP_NS = 10.0
SUPPLY_PINS = ["VDD_ARRAY", "VDD_SENSE", "VDD_CHAIN", "VDD_READ", "VDD_WRITE", "VDD_REF"]
POWER_FIGURES = ["array", "sense", "chain", "read_decoder", "write_path", "ladder"]
FIRST_RISE_NS = 20.0
SOURCE_OHMS = 500
Q_LOAD_FF = 10
D_LATE_NS = 0.15  # D changes this long after the CLK rise in the hold case

CAL_WAIT_CYCLES = 16  # CAL_DONE rises 14 cycles after RST_N
WAKE_CYCLES = 8
SLEEP_CYCLES = 3

CHECKERBOARD = [0x5555 if row % 2 == 0 else 0xAAAA for row in range(ROWS)]
MASK = (1 << COLUMNS) - 1


def rise_ns(cycle):
    return FIRST_RISE_NS + cycle * PERIOD_NS


def idle():
    return {"RE": 0, "RA": 0, "WE": 0, "WA": 0, "D": 0}


def build_pattern():
    """Cycle list: pin values set up at the fall before each rise, plus the expected reads."""
    cycles = [idle() for _ in range(CAL_WAIT_CYCLES)]
    notes = {}

    # CHECKERBOARD AND ITS INVERSE
    # Row k is written in the cycle in which row k - 1 is read back.
    checkerboard_start = len(cycles)
    for inverse in (False, True):
        for row in range(ROWS):
            data = CHECKERBOARD[row] ^ (MASK if inverse else 0)
            cycle = {"RE": 1, "RA": (row - 1) % ROWS, "WE": 1, "WA": row, "D": data}
            if row == 0 and not inverse:
                cycle["RE"] = 0
            cycles.append(cycle)
    checkerboard_end = len(cycles)

    # WRITE PORT IDLE AFTER A WRITE
    # The last checkerboard read, with WE low, the last row still on WA and inverted data on D.
    last_data = CHECKERBOARD[ROWS - 1] ^ MASK
    cycles.append({"RE": 1, "RA": ROWS - 1, "WE": 0, "WA": ROWS - 1, "D": last_data ^ MASK})

    # SLEEP WITH CLK STOPPED
    sleep_after = len(cycles)
    wake_start = sleep_after + SLEEP_CYCLES
    for _ in range(SLEEP_CYCLES):
        cycles.append(dict(idle(), stopped=True))

    # WAKE WITH RE LOW
    # The write port works through the wake time: a write whose D changes right after the
    # CLK rise, then WE low with another row on WA and inverted data on D.
    cycles.append({"RE": 0, "RA": 0, "WE": 1, "WA": 2, "D": 0x0F0F, "D_late": 0xF0F0})
    cycles.append({"RE": 0, "RA": 0, "WE": 0, "WA": 3, "D": 0xF0F0})
    for _ in range(WAKE_CYCLES - 2):
        cycles.append(idle())

    # READS AFTER WAKE
    for row in (2, ROWS - 1, 0):
        cycles.append({"RE": 1, "RA": row, "WE": 0, "WA": 0, "D": 0})
    notes.update(checkerboard=(checkerboard_start, checkerboard_end),
                 sleep=(sleep_after, wake_start))
    return cycles, notes


def expected_reads(cycles):
    """Contents after each cycle's write, and the word each read cycle must put on Q."""
    memory = [None] * ROWS
    reads = []
    for index, cycle in enumerate(cycles):
        if cycle["RE"]:
            reads.append((index, memory[cycle["RA"]]))
        if cycle["WE"]:
            memory[cycle["WA"]] = cycle["D"]
    return reads


def pwl(name, node, changes, initial=0):
    """A PWL source from (time_ns, level) changes, levels 0 or 1 times vdd."""
    points = [f"0 {initial}"]
    level = initial
    for time, value in changes:
        if value == level:
            continue
        points.append(f"{time:.3f}n {{{level}*vdd}}")
        points.append(f"{time + EDGE_NS:.3f}n {{{value}*vdd}}")
        level = value
    body = " ".join(points).replace("{0*vdd}", "0")
    return f"V{name} {node}_source 0 PWL({body})\nR{name} {node}_source {node} {SOURCE_OHMS}"


def pin_changes(cycles, pin, bit=None):
    changes = []
    for index, cycle in enumerate(cycles):
        value = cycle[pin] if bit is None else (cycle[pin] >> bit) & 1
        changes.append((rise_ns(index) - PERIOD_NS / 2, value))
        if pin == "D" and "D_late" in cycle:
            late = (cycle["D_late"] >> bit) & 1
            changes.append((rise_ns(index) + D_LATE_NS, late))
    return changes


def clock_changes(cycles):
    changes = []
    for index, cycle in enumerate(cycles):
        if cycle.get("stopped"):
            continue
        changes.append((rise_ns(index), 1))
        changes.append((rise_ns(index) + PERIOD_NS / 2, 0))
    return changes


def main():
    cycles, notes = build_pattern()
    reads = expected_reads(cycles)
    end_ns = rise_ns(len(cycles))
    reset_release_ns = rise_ns(1) - PERIOD_NS / 4
    sleep_after, wake_start = notes["sleep"]
    sleep_rise_ns = rise_ns(sleep_after)
    sleep_fall_ns = rise_ns(wake_start) - PERIOD_NS / 2
    first, last = notes["checkerboard"]

    out = []
    out.append("* ridge-sense macro: calibration, checkerboard writes and reads, sleep and wake")
    out.append("* Typed out by benches/macro.py")
    out.append(".include $ROOT/cells/rf_array.spice")
    out.append(".include $ROOT/cells/ridge_sense.spice")
    out.append(".csparam vdd_level={vdd}")
    out.append("")

    out.append("* SUPPLIES")
    out.append(f"Vsupply supply_source 0 PWL(0 0 {SUPPLY_RAMP_NS}n {{vdd}})")
    out.append("Rsupply supply_source VDD 0.5")
    out.append("* the calibration logic's own supply, kept apart from the macro's power")
    out.append(f"Vlogic logic_source 0 PWL(0 0 {SUPPLY_RAMP_NS}n {{vdd}})")
    out.append("Rlogic logic_source VDDL 0.5")
    out.append("")

    out.append("* PINS")
    out.append(pwl("clk", "CLK", clock_changes(cycles)))
    out.append(pwl("rst", "RST_N", [(reset_release_ns, 1)]))
    out.append(pwl("sleep", "SLEEP", [(sleep_rise_ns, 1), (sleep_fall_ns, 0)]))
    out.append(pwl("re", "RE", pin_changes(cycles, "RE")))
    out.append(pwl("we", "WE", pin_changes(cycles, "WE")))
    for bit in range(4):
        out.append(pwl(f"ra{bit}", f"RA{bit}", pin_changes(cycles, "RA", bit)))
        out.append(pwl(f"wa{bit}", f"WA{bit}", pin_changes(cycles, "WA", bit)))
    for bit in range(COLUMNS):
        out.append(pwl(f"d{bit}", f"D{bit}", pin_changes(cycles, "D", bit)))
    out.append("")

    out.append("* CORE")
    trims = " ".join(f"TRIM{k}" for k in range(COLUMNS * TRIM_BITS))
    outputs = " ".join(f"Q{k}" for k in range(COLUMNS))
    out.append("* one ammeter for each supply pin of the core")
    for name in SUPPLY_PINS:
        out.append(f"V{name.lower()} VDD {name} 0")
    out.append("Xcore " + " ".join(SUPPLY_PINS[:1] + ["0"] + SUPPLY_PINS[1:]) + " CLK RE RA0 RA1 RA2 RA3 WE WA0 WA1 WA2 WA3 "
               + " ".join(f"D{k}" for k in range(COLUMNS))
               + f" SLEEP CAL {trims} {outputs} ridge_sense")
    for bit in range(COLUMNS):
        out.append(f"Cload{bit} Q{bit} 0 {Q_LOAD_FF}f")
    out.append("")

    out.append("* CALIBRATION LOGIC")
    out.append("* The outputs leave d_cosim inverted and pass through an inverter on the logic")
    out.append("* supply, so they rise with the supply ramp as a standard cell's would.")
    digital_in = ["clk_d", "rst_d"] + [f"q{k}_d" for k in range(COLUMNS)]
    names = ["CAL", "CAL_DONE"] + [f"TRIM{k}" for k in range(COLUMNS * TRIM_BITS)]
    out.append("Ato_digital [CLK RST_N " + outputs + "] [" + " ".join(digital_in) + "] to_digital")
    out.append(".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p")
    out.append("Acalibration [" + " ".join(digital_in) + "] ["
               + " ".join(f"~{name.lower()}_d" for name in names) + "] null ridge_cal")
    out.append('.model ridge_cal d_cosim simulation="$ROOT/build/rtl/ridge_cal_vl.so" delay=10p')
    out.append("Ato_analog [" + " ".join(f"{name.lower()}_d" for name in names) + "] ["
               + " ".join(f"{name.lower()}_n" for name in names) + "] to_analog")
    out.append(".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p input_load=1e-15")
    for name in names:
        out.append(f"Xdrive_{name.lower()} {name.lower()}_n {name} VDDL 0 logic_inverter")
    out.append("")
    out.append(".subckt logic_inverter A Y VDD VSS")
    out.append("XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a small standard-cell output")
    out.append("XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ a small standard-cell output")
    out.append(".ends logic_inverter")
    out.append("")

    out.append("* KLU, a step limit well above the edge time so that quiet stretches take long steps, and a")
    out.append("* relative tolerance of 2e-3, which takes a fifth off the run and moves no Q level by a millivolt.")
    out.append(".option klu reltol=2e-3")
    out.append(f".tran 50p {end_ns:.1f}n 0 200p")
    out.append(".control")
    out.append("save v(CLK) v(CAL_DONE) " + " ".join(f"v(Q{k})" for k in range(COLUMNS)) + " i(Vsupply) "
               + " ".join(f"i(V{name.lower()})" for name in SUPPLY_PINS))
    out.append("run")
    out.append("let vmid = vdd_level/2")
    out.append("")

    out.append("* CALIBRATION")
    out.append("let done_at = 1")
    out.append("meas tran done_at when v(CAL_DONE)=$&vmid rise=1")
    out.append(f"let cal_cycles = ceil((done_at - {reset_release_ns}e-9)/{PERIOD_NS}e-9)")
    out.append("print cal_cycles")
    out.append("")

    out.append("* READ DATA")
    out.append("* Q is sampled just before the next rise of CLK.")
    out.append("let errors = 0")
    for cycle, word in reads:
        sample_ns = rise_ns(cycle) + PERIOD_NS - 0.2
        for bit in range(COLUMNS):
            if word is None:
                continue
            expected = (word >> bit) & 1
            name = f"q_{cycle}_{bit}"
            out.append(f"meas tran {name} find v(Q{bit}) at={sample_ns:.3f}n")
            out.append(f"let errors = errors + (({name} gt vmid) ne {expected})")
    out.append("print errors")
    out.append("")

    out.append("* ACCESS")
    out.append("* Clock to the last Q bit that changes, for every read that changes a bit. A bit")
    out.append("* that never changes keeps its 1 s preset and fails the row.")
    previous = None
    for cycle, word in reads:
        if word is None or previous is None or word == previous:
            previous = word if word is not None else previous
            continue
        toggled = [bit for bit in range(COLUMNS) if ((word ^ previous) >> bit) & 1]
        start_ns = rise_ns(cycle)
        out.append(f"meas tran clk_{cycle} when v(CLK)=$&vmid rise=1 td={start_ns - 1:.3f}n")
        out.append("let access = 0")
        for bit in toggled:
            out.append(f"let qx_{cycle}_{bit} = 1")
            out.append(f"meas tran qx_{cycle}_{bit} when v(Q{bit})=$&vmid cross=1 td={start_ns:.3f}n")
            out.append(f"let delay = qx_{cycle}_{bit} - clk_{cycle}")
            out.append("let access = access + (delay gt access)*(delay - access)")
        out.append("let access_ns = access*1e9")
        out.append("print access_ns")
        previous = word
    out.append("")

    out.append("* POWER")
    out.append("* Read and write of the checkerboard in every cycle, less the first cycle.")
    out.append(f"meas tran supply_current avg i(Vsupply) from={rise_ns(first + 1):.3f}n to={rise_ns(last):.3f}n")
    out.append("let power_mw = -supply_current*vdd_level*1e3")
    out.append("print power_mw")
    window = f"from={rise_ns(first + 1):.3f}n to={rise_ns(last):.3f}n"
    for name, figure in zip(SUPPLY_PINS, POWER_FIGURES):
        out.append(f"meas tran {figure}_current avg i(V{name.lower()}) {window}")
        out.append(f"let {figure}_mw = {figure}_current*vdd_level*1e3")
        out.append(f"print {figure}_mw")
    out.append(".endc")
    out.append(".end")
    print("\n".join(out))


if __name__ == "__main__":
    main()
