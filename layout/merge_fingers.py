import argparse
import collections
import re
import sys

# Magic writes every drawn finger as its own transistor. Sixteen drawn slices in the macro would
# carry about 3,800 more transistors than the schematic, so fingers in parallel (same model, gate,
# bulk, width and length, drain and source in either order) become one device with m. MIMs pass
# through unchanged, and so do wiring capacitances unless --lump-below grounds the small couplings.
# Each device keeps its fingers' total junctions.

MOSFET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
CAPACITOR = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)$")
JUNCTIONS = ("ad", "as", "pd", "ps")
RAILS = {"VDD", "VSS"}


def merge(lines):
    devices = collections.OrderedDict()
    order = []
    for line in lines:
        match = MOSFET.match(line.strip())
        if not match:
            order.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(re.findall(r"(\w+)=([^\s]+)", rest))
        if set(params) - set(JUNCTIONS) - {"w", "l", "m"}:
            sys.exit(f"merge_fingers: unexpected parameter in {line.strip()}")
        key = (model, gate, bulk, tuple(sorted((drain, source))), params["w"], params["l"])
        if key not in devices:
            devices[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                            **{junction: 0.0 for junction in JUNCTIONS}}
            order.append(key)
        device = devices[key]
        count = int(params.get("m", "1"))
        device["count"] += count

        # a finger drawn the other way round brings its source junction to the device's drain
        turned = drain != device["drain"]
        for junction in JUNCTIONS:
            taken = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[junction] if turned else junction
            device[junction] += count * float(params.get(taken, "0"))

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        model, gate, bulk, ends, width, length = item
        device = devices[item]
        count = device["count"]
        junctions = " ".join(f"{junction}={device[junction] / count:.6g}" for junction in JUNCTIONS)
        out.append(f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model} {junctions} "
                   f"w={width} l={length} m={count}")
    return out, sum(device["count"] for device in devices.values()), len(devices)


def lump(lines, below):
    # Each value is counted on both nets, so the netlist never holds less than Magic's total.
    # The trim units' middle plates float, and lumping even their smallest couplings moves the span.
    kept = []
    grounded = collections.OrderedDict()
    for line in lines:
        match = CAPACITOR.match(line.strip())
        if match and not RAILS & set(match.group(2, 3)) and float(match.group(4)) < below:
            for net in match.group(2, 3):
                grounded[net] = grounded.get(net, 0.0) + float(match.group(4))
            continue
        kept.append(line)

    ends = max(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    added = [f"Clump{index} {net} VSS {value:.6g}\n" for index, (net, value) in enumerate(grounded.items())]
    return kept[:ends] + added + kept[ends:], len(lines) - len(kept)


def main():
    parser = argparse.ArgumentParser(prog="merge_fingers.py")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    parser.add_argument("--lump-below", type=float, default=0.0, metavar="FF",
                        help="couplings between signal nets under this many fF go to VSS")
    args = parser.parse_args()

    with open(args.extracted) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers: no subcircuit in {args.extracted}")
    lumped = 0
    if args.lump_below > 0:
        lines, lumped = lump(lines, args.lump_below * 1e-15)
    out, fingers, devices = merge(lines)

    with open(args.merged, "w") as handle:
        handle.write("* Written by layout/merge_fingers.py from Magic's extraction")
        handle.write(f", couplings under {args.lump_below:g} fF lumped to VSS\n" if lumped else "\n")
        handle.write("\n".join(out) + "\n")
    print(f"merge_fingers: {fingers} fingers in {devices} devices, {lumped} couplings lumped", file=sys.stderr)


if __name__ == "__main__":
    main()
