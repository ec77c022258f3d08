import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "cal_flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STAGE = Path("sky130hd") / "ridge_cal" / "base"
CORNERS = ("slow", "fast")


def read(path):
    if not path.is_file():
        sys.exit(f"cal_flow: the flow left no {path.relative_to(WORK)}")
    return path.read_text()


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # FLOW
    log = WORK / "flow.log"
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={WORK}",
               "NUM_CORES=2", "finish"]
    start = time.monotonic()
    with log.open("w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            sys.exit("cal_flow: make is not installed")
    if result.returncode:
        sys.exit(f"cal_flow: the flow failed with exit {result.returncode}; see {log}")
    print(f"flow finished in {time.monotonic() - start:.0f} s", file=sys.stderr)

    # CLOCK GATE
    netlist = read(WORK / "results" / STAGE / "6_final.v")
    gates = len(re.findall(r"^\s*sky130_fd_sc_hd__dlclkp_\d+\s", netlist, re.MULTILINE))
    if gates != 1:
        sys.exit(f"cal_flow: the routed netlist holds {gates} sky130_fd_sc_hd__dlclkp cells, not 1")

    # ROUTING
    drc = read(WORK / "reports" / STAGE / "5_route_drc.rpt")
    markers = len(re.findall(r"^\s*violation type:", drc, re.MULTILINE))
    if drc.strip() and not markers:
        sys.exit("cal_flow: 5_route_drc.rpt holds no violation this script can read")
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", read(WORK / "logs" / STAGE / "5_2_route.log"))
    if not antenna:
        sys.exit("cal_flow: 5_2_route.log gives no antenna check")

    # SLACK
    slack = {}
    for line in read(WORK / "reports" / STAGE / "6_corner_slack.rpt").splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in ("max", "min"):
            sys.exit(f"cal_flow: unread line in 6_corner_slack.rpt: {line}")
        slack[fields[0], fields[1]] = float(fields[2])
    if len(slack) != 2 * len(CORNERS):
        sys.exit("cal_flow: 6_corner_slack.rpt lacks a corner")
    for corner in CORNERS:
        print(f"{corner}: setup slack {slack[corner, 'max']:.3f} ns, hold slack {slack[corner, 'min']:.3f} ns",
              file=sys.stderr)

    print(f"route_violations = {markers + int(antenna[-1])}")
    print(f"setup_slack_ns = {min(slack[corner, 'max'] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slack[corner, 'min'] for corner in CORNERS):.3f}")


if __name__ == "__main__":
    main()
