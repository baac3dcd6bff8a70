"""Wiring capacitance per net in an extracted netlist.

python3 layout/net_caps.py build/extracted/rx_core.spice TANK_P TANK_N CORR_P CORR_N
Sums every capacitor (C...) that touches each net named, to ground and to
other nets alike; device capacitances are not counted.
"""
import re
import sys

SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}


def farads_to_ff(text):
    match = re.match(r"([-+\d.eE]+)([a-zA-Z]*)", text)
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix == "":
        return value * 1e15
    return value * SCALE.get(suffix[0], 1.0)


def main():
    path, nets = sys.argv[1], sys.argv[2:]
    total = {net: 0.0 for net in nets}
    coupling = {net: {} for net in nets}
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) < 4 or not fields[0][0] in "Cc":
                continue
            a, b, value = fields[1], fields[2], farads_to_ff(fields[3])
            for net, other in ((a, b), (b, a)):
                if net in total:
                    total[net] += value
                    coupling[net][other] = coupling[net].get(other, 0.0) + value
    print(f"{'net':10} {'total fF':>9}  largest parts")
    for net in nets:
        parts = sorted(coupling[net].items(), key=lambda item: -item[1])[:4]
        text = ", ".join(f"{other} {value:.1f}" for other, value in parts)
        print(f"{net:10} {total[net]:9.1f}  {text}")


if __name__ == "__main__":
    main()
