from kazprim.benches.spice import simulate
from kazprim.checks.extracted import net


def ac_capacitance(instance, wires, folder):
    """The capacitance that a 1 V source on the net drive sees at 1 MHz."""
    deck = f"""net capacitance by AC current at 1 MHz
{instance}
vdrive drive 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let c_net = -imag(i(vdrive)) / (2 * pi * 1e6)
print c_net
.endc
.end
"""
    return simulate(deck, wires, folder, ["c_net"])["c_net"]


def one_net_wires(extracted, name, target):
    """The resistors and capacitors of an extracted netlist as a subcircuit whose one port is net name,
    with every piece of another net tied to ground and the devices left out. Returns its name."""
    port = name.lower()
    cell = f"{port}_wires"
    lines = [f".subckt {cell} {port}"]
    for line in extracted.read_text().splitlines():
        if line[:1] not in ("R", "r", "C", "c"):
            continue
        element, first, second, value = line.split()[:4]
        first, second = (node if net(node).casefold() == port else "0" for node in (first, second))
        if first != "0" or second != "0":
            lines.append(f"{element} {first} {second} {value}")
    lines.append(f".ends {cell}")
    target.write_text("\n".join(lines) + "\n")
    return cell
