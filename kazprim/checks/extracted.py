from itertools import takewhile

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


def capacitors(path):
    """Both nodes and the value in farads of each capacitor line, as Magic writes them."""
    with open(path) as netlist:
        for number, line in enumerate(netlist, start=1):
            if line[:1] not in ("C", "c"):
                continue
            fields = line.split()
            if len(fields) != 4:
                raise NetlistError(f"{path}:{number}: capacitor line has {len(fields)} fields, not 4")
            try:
                value = farads(fields[3])
            except NetlistError as error:
                raise NetlistError(f"{path}:{number}: {error}") from error
            yield fields[1], fields[2], value


def nodes(path):
    """Every node that a subcircuit port, a resistor, a capacitor or a device terminal names."""
    found = set()
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields:
                continue
            kind = fields[0][0].upper()
            if fields[0].lower() == ".subckt":
                found.update(field for field in fields[2:] if "=" not in field)
            elif kind in ("R", "C"):
                found.update(fields[1:3])
            elif kind in ("X", "M"):
                # the terminals run up to the model name, which stands before the first setting
                terminals = list(takewhile(lambda field: "=" not in field, fields[1:]))
                found.update(terminals[:-1])
    return found
