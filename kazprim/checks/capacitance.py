import sys
from collections import defaultdict

from ..primitives.device import si_number


class NetlistError(ValueError):
    pass


def farads(text):
    try:
        return si_number(text)
    except ValueError as error:
        raise NetlistError(f"unreadable capacitance {text!r}") from error


def net(node):
    # Magic names the pieces of a net with R and C as NET__suffix.
    return node.split("__")[0]


def coupling(path):
    pairs = defaultdict(float)
    with open(path) as netlist:
        for number, line in enumerate(netlist, start=1):
            if not line[:1] in ("C", "c"):
                continue
            fields = line.split()
            if len(fields) < 4:
                raise NetlistError(f"{path}:{number}: capacitor line has {len(fields)} fields")
            first, second = net(fields[1]), net(fields[2])
            if first != second:
                pairs[tuple(sorted((first, second)))] += farads(fields[3])
    if not pairs:
        raise NetlistError(f"{path}: no capacitor between two nets")
    return dict(pairs)


def totals(pairs):
    found = defaultdict(float)
    for (first, second), value in pairs.items():
        found[first] += value
        found[second] += value
    return dict(found)


def balance(path, nets):
    found = totals(coupling(path))
    rows = []
    for first, second in nets:
        for name in (first, second):
            if name not in found:
                raise NetlistError(f"{path}: net {name} has no capacitance")
        difference = found[first] - found[second]
        larger = first if difference > 0 else second
        rows.append((first, second, found[first], found[second], difference, larger))
    return rows


def main(arguments):
    path, nets = arguments[0], [pair.split(":") for pair in arguments[1:]]
    print("| nets | first fF | second fF | difference fF | larger |")
    print("|---|---|---|---|---|")
    for first, second, one, two, difference, larger in balance(path, nets):
        print(f"| {first}, {second} | {one * 1e15:.3f} | {two * 1e15:.3f} | {difference * 1e15:+.3f} | {larger} |")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (NetlistError, OSError, IndexError, ValueError) as error:
        print(f"capacitance: {error}", file=sys.stderr)
        sys.exit(1)
