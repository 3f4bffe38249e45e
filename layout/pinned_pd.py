"""Extracted core with the photodiode side of each transfer gate taken as the pinned well.

The bench's pinned well holds no charge above its pinning level, and the pixel schematic gives the
transfer gate no source junction. The drawn n+ stripe there would keep the charge that the well gives
up, so its junction and every wire capacitor on pd are removed.

Usage: python3 layout/pinned_pd.py EXTRACTED.spice OUT.spice
"""
import re
import sys

PD_PORT = re.compile(r"pd\d+$")
NFET = "sky130_fd_pr__nfet_01v8"


def pin(netlist):
    lines = netlist.splitlines()
    header = next((line for line in lines if line.lower().startswith(".subckt")), None)
    if header is None:
        raise ValueError("no .subckt line")
    ports = {name for name in header.split()[2:] if PD_PORT.match(name)}
    if not ports:
        raise ValueError("the subcircuit has no pd port")

    gates = {port: 0 for port in ports}
    out = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc" and any(node in ports for node in words[1:3]):
            continue
        if words and words[0][0] in "Xx" and NFET in words:
            drain, source = words[1], words[3]
            side = "s" if source in ports else "d" if drain in ports else None
            if side:
                gates[source if side == "s" else drain] += 1
                keys = {"as", "ps"} if side == "s" else {"ad", "pd"}
                words = [word.split("=")[0] + "=0" if word.split("=")[0] in keys else word for word in words]
                line = " ".join(words)
        out.append(line)

    if any(count != 1 for count in gates.values()):
        raise ValueError(f"expected one transfer gate on each pd port, found {gates}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as source:
        text = pin(source.read())
    with open(argv[2], "w") as target:
        target.write(text)


if __name__ == "__main__":
    main(sys.argv)
