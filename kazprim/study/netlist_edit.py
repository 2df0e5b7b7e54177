import re

from ..primitives.device import si_number

SETTING = re.compile(r"^(\w+)=(.*)$")


class EditError(ValueError):
    pass


def statements(text):
    """SPICE text as one line a statement, continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined:
                raise EditError("a continuation line comes before any statement")
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def body(lines, name):
    """First and last index of the statements inside subcircuit name."""
    start = [index for index, line in enumerate(lines)
             if line.split()[0].upper() == ".SUBCKT" and line.split()[1:2] == [name]]
    if len(start) != 1:
        raise EditError(f"subcircuit {name} is defined {len(start)} times")
    for index in range(start[0] + 1, len(lines)):
        if lines[index].split()[0].upper() == ".ENDS":
            return start[0] + 1, index
    raise EditError(f"subcircuit {name} has no .ENDS")


def units(lines, name, prefix):
    """Indices of the instances x<prefix><number> in subcircuit name."""
    first, last = body(lines, name)
    pattern = re.compile(rf"^x{re.escape(prefix)}\d+$")
    found = [index for index in range(first, last) if pattern.match(lines[index].split()[0])]
    if not found:
        raise EditError(f"subcircuit {name} has no unit x{prefix}N")
    return found


# EDITS

def shift_gate(text, name, prefix, volts):
    """A source of volts in series with the gate of every unit x<prefix>N of subcircuit name."""
    lines = statements(text)
    found = units(lines, name, prefix)
    gates = {lines[index].split()[2] for index in found}
    if len(gates) != 1:
        raise EditError(f"units x{prefix}N of {name} have gates {', '.join(sorted(gates))}, not one")
    gate = gates.pop()
    shifted = f"{gate}_SHIFTED_{prefix.upper()}"
    for index in found:
        words = lines[index].split()
        words[2] = shifted
        lines[index] = " ".join(words)
    _, last = body(lines, name)
    lines.insert(last, f"vshift_{prefix} {shifted} {gate} dc {volts!r}")
    return "\n".join(lines) + "\n"


def scale(text, name, prefix, key, factor):
    """Setting key (w or l) of every unit x<prefix>N of subcircuit name times factor."""
    lines = statements(text)
    for index in units(lines, name, prefix):
        words = lines[index].split()
        for position, word in enumerate(words):
            match = SETTING.match(word)
            if match and match.group(1).lower() == key:
                value = si_number(match.group(2).strip("'").lower())
                words[position] = f"{match.group(1)}={value * factor:.6e}"
                break
        else:
            raise EditError(f"unit {words[0]} of {name} has no {key}")
        lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


def spelled(lines, name, net):
    """The net as subcircuit name spells it, found without regard to case."""
    first, last = body(lines, name)
    nets = set(lines[first - 1].split()[2:])
    nets |= {word for line in lines[first:last] for word in line.split()[1:] if "=" not in word}
    found = sorted(word for word in nets if word.lower() == net.lower())
    if len(found) != 1:
        raise EditError(f"subcircuit {name} has no net {net}" if not found
                        else f"subcircuit {name} spells net {net} as {', '.join(found)}")
    return found[0]


def add_capacitor(text, name, net, ground, farads, prefix="cextra"):
    lines = statements(text)
    found = spelled(lines, name, net)
    _, last = body(lines, name)
    lines.insert(last, f"{prefix}_{net.lower()} {found} {ground} {farads!r}")
    return "\n".join(lines) + "\n"


def add_source(text, name, source, plus, minus, value):
    """A source named source from net plus to net minus inside subcircuit name."""
    lines = statements(text)
    nodes = [spelled(lines, name, net) for net in (plus, minus)]
    _, last = body(lines, name)
    lines.insert(last, f"{source} {nodes[0]} {nodes[1]} {value}")
    return "\n".join(lines) + "\n"
