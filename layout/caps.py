import argparse
import re
import sys

PAIRS = [("vip", "vin"), ("d1", "d2"), ("oa_p", "oa_n"), ("sense_p", "sense_n")]
SUPPLIES = ("vss", "vdd")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*")


def farads(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_capacitors(path):
    """Capacitance between each two nets of an extracted netlist, in fF, parallel elements summed."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    caps = {}
    for line in lines:
        words = line.split()
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise ValueError(f"{path}: capacitor without a value: {line}")
        if words[1] != words[2]:
            key = frozenset(words[1:3])
            caps[key] = caps.get(key, 0.0) + farads(words[3]) * 1e15
    if not caps:
        raise ValueError(f"{path}: no capacitors")
    return caps


def couplings(caps, net):
    found = {next(iter(key - {net})): value for key, value in caps.items() if net in key}
    if not found:
        raise ValueError(f"net {net} has no capacitance in the netlist")
    return found


def net_figures(caps, net, count):
    found = couplings(caps, net)
    largest = sorted(((value, other) for other, value in found.items() if other not in SUPPLIES), reverse=True)
    return {"supplies": [found.get(supply, 0.0) for supply in SUPPLIES], "total": sum(found.values()),
            "largest": [(other, value) for value, other in largest[:count]]}


def mirror_difference(caps, pair):
    """Largest difference between a coupling of the first net and the mirror image on its partner, with the
    net it couples to, as seen from the first net."""
    swap = {}
    for first, second in PAIRS + [pair]:
        swap[first], swap[second] = second, first
    first, second = pair
    one, other = couplings(caps, first), couplings(caps, second)
    worst = (0.0, None)
    for net in set(one) | {swap.get(n, n) for n in other}:
        if net == second:
            continue
        difference = one.get(net, 0.0) - other.get(swap.get(net, net), 0.0)
        if abs(difference) > abs(worst[0]):
            worst = (difference, net)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance of the matched nets of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--largest", type=int, default=3, help="couplings listed for each net")
    args = parser.parse_args(argv)
    try:
        caps = read_capacitors(args.netlist)
        rows = [(pair, [net_figures(caps, net, args.largest) for net in pair], mirror_difference(caps, pair))
                for pair in PAIRS]
    except (OSError, ValueError) as error:
        sys.exit(f"caps.py: {error}")

    print(f"{'net':8} {'vss':>7} {'vdd':>7} {'total':>7}  largest couplings (fF)")
    for pair, figures, (difference, net) in rows:
        for name, figure in zip(pair, figures):
            listed = ", ".join(f"{other} {value:.2f}" for other, value in figure["largest"])
            vss, vdd = figure["supplies"]
            print(f"{name:8} {vss:7.2f} {vdd:7.2f} {figure['total']:7.2f}  {listed}")
        print(f"{'':8} mirror difference {difference:+.2f} fF ({pair[0]} to {net} against {pair[1]} to its image)")


if __name__ == "__main__":
    main()
