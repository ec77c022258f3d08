import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "cal_rtl"
DESIGN = ROOT / "rtl" / "ridge_cal.sv"
BENCH = ROOT / "rtl" / "bench" / "ridge_cal_tb.sv"
RESET_BENCH = ROOT / "rtl" / "bench" / "ridge_cal_reset_tb.sv"

# Loops stay loops in Verilator. Unrolled, the bench's searches come to about 18 MB of C++, which
# takes minutes to compile.
VERILATOR = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "--unroll-count", "1", "-j", "2",
             "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"]


def run(step, command, log):
    """Runs one step with its output in log, and stops the bench if the step fails."""
    try:
        result = subprocess.run(command, cwd=BUILD, capture_output=True, text=True)
    except FileNotFoundError:
        sys.exit(f"cal_rtl: {command[0]} is not installed ({step})")
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        sys.exit(f"cal_rtl: {step} failed with exit {result.returncode}; see {log}")
    return result.stdout


def figure(step, name, output, log):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        sys.exit(f"cal_rtl: {step} printed {len(values)} lines of {name}; see {log}")
    return int(values[0])


def main():
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    # ICARUS
    run("Icarus build", ["iverilog", "-g2012", "-o", "bench.vvp", str(DESIGN), str(BENCH)], BUILD / "icarus_build.log")
    output = run("Icarus run", ["vvp", "-n", "bench.vvp"], BUILD / "icarus.log")
    icarus = figure("Icarus run", "failures", output, BUILD / "icarus.log")

    # VERILATOR
    run("Verilator build", VERILATOR + ["--Mdir", "verilator", "--top-module", "ridge_cal_tb", "-o", "ridge_cal_tb",
                                        str(DESIGN), str(BENCH)], BUILD / "verilator_build.log")
    output = run("Verilator run", [str(BUILD / "verilator" / "ridge_cal_tb")], BUILD / "verilator.log")
    verilator = figure("Verilator run", "failures", output, BUILD / "verilator.log")

    # RESET TEST
    run("reset test build", ["iverilog", "-g2012", "-o", "reset.vvp", str(DESIGN), str(RESET_BENCH)],
        BUILD / "reset_build.log")
    output = run("reset test run", ["vvp", "-n", "reset.vvp"], BUILD / "reset.log")
    unknowns = figure("reset test run", "reset_unknowns", output, BUILD / "reset.log")

    print(f"Icarus {icarus} and Verilator {verilator} failed checks", file=sys.stderr)
    print(f"failures = {icarus + verilator}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
