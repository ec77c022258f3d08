import collections
import re
import sys

# Magic writes every drawn finger as its own transistor. Sixteen drawn slices in the macro would
# carry about 3,800 more transistors than the schematic, so fingers in parallel (same model, gate,
# bulk, width and length, drain and source in either order) become one device with m. Wiring
# capacitances and MIMs pass through unchanged, and each device keeps its fingers' total junctions.

MOSFET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
JUNCTIONS = ("ad", "as", "pd", "ps")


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


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    with open(sys.argv[1]) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers: no subcircuit in {sys.argv[1]}")
    out, fingers, devices = merge(lines)
    with open(sys.argv[2], "w") as handle:
        handle.write("* Written by layout/merge_fingers.py from Magic's extraction\n")
        handle.write("\n".join(out) + "\n")
    print(f"merge_fingers: {fingers} fingers in {devices} devices", file=sys.stderr)


if __name__ == "__main__":
    main()
