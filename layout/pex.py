import re
import sys
from collections import defaultdict
from pathlib import Path

# Magic writes every finger as a transistor of its own, which makes a run of the extracted block
# about twenty times slower than the schematic. The fingers that share all four nets are merged
# here into one device with m, keeping the total junction areas and perimeters, and every
# capacitor is kept as Magic wrote it. The kit draws one mismatch sample an instance and divides
# it by the root of mult, so a merged device carries mult = m to average as its fingers did.

DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$")
JUNCTION = ("ad", "as", "pd", "ps")


def merge(text):
    groups = defaultdict(lambda: {"m": 0, **{key: 0.0 for key in JUNCTION}})
    order = []
    head, tail, body = [], [], []
    devices = 0
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            if line.lower().startswith(".subckt") or line.startswith("*"):
                head.append(line)
            elif line.lower().startswith(".ends"):
                tail.append(line)
            elif line.strip():
                body.append(line)
            continue
        drain, gate, source, bulk, model, rest = match.groups()
        values = dict(word.split("=") for word in rest.split())
        unknown = set(values) - {"w", "l", "m", *JUNCTION}
        if unknown:
            raise ValueError(f"unread device values {sorted(unknown)} in: {line}")
        # drain and source are interchangeable, so the pair is kept in a fixed order
        first, second = sorted((drain, source))
        key = (model, values["w"], values["l"], gate, bulk, first, second)
        if key not in groups:
            order.append(key)
        group = groups[key]
        count = int(values.get("m", 1))
        group["m"] += count
        devices += count
        swapped = drain != first
        for name in JUNCTION:
            # the first net's junction is the drain's, or the source's where they were swapped
            kept = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
            group[name] += float(values.get(kept, 0)) * count
    if len(head) < 1 or not tail:
        raise ValueError("no subcircuit in the extracted netlist")
    lines = head[:]
    for k, key in enumerate(order):
        model, w, l, gate, bulk, first, second = key
        group = groups[key]
        m = group["m"]
        junctions = " ".join(f"{name}={group[name] / m:.6g}" for name in JUNCTION)
        # mult scales the kit's mismatch as the m fingers would each draw their own
        lines.append(f"X{k} {first} {gate} {second} {bulk} {model} w={w} l={l} {junctions} m={m} mult={m}")
    return "\n".join(lines + body + tail) + "\n", devices, len(order)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: pex.py MAGIC_NETLIST MERGED_NETLIST", file=sys.stderr)
        return 2
    text, devices, merged = merge(Path(argv[0]).read_text())
    Path(argv[1]).write_text(text)
    print(f"{argv[1]}: {devices} fingers in {merged} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
