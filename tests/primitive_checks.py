import io
import re
import tomllib
from pathlib import Path

from kazprim.benches.spice import simulate
from kazprim.primitives.device import si_number

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "primitives.limits.toml"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def nm(value_um):
    return round(value_um * 1000)


def mos_sizes(params):
    return {
        "sg13_lv_nmos": (params.nmos_width, params.nmos_length, params.nmos_fingers),
        "sg13_lv_pmos": (params.pmos_width, params.pmos_length, params.pmos_fingers),
    }


# Size refusals of a primitive with NMOS and PMOS halves, each just past its limit
HALF_SIZE_REFUSALS = [
    ({"nmos_fingers": 0}, "NMOS fingers must be a whole number of at least 1"),
    ({"pmos_fingers": 0}, "PMOS fingers must be a whole number of at least 1"),
    ({"nmos_width": 0.145}, "NMOS finger width .* minimum"),
    ({"pmos_width": 0.145}, "PMOS finger width .* minimum"),
    ({"nmos_width": 0.501}, "NMOS finger width .* 5 nm grid"),
    ({"nmos_width": 1.001}, "NMOS finger width .* 5 nm grid"),
    ({"pmos_width": 0.301}, "PMOS finger width .* 5 nm grid"),
    ({"pmos_width": 1.001}, "PMOS finger width .* 5 nm grid"),
    ({"nmos_width": 0.155}, "NMOS finger width .* 10 nm grid"),
    ({"pmos_width": 0.295}, "PMOS finger width .* 10 nm grid"),
    ({"nmos_length": 0.125}, "NMOS length .* minimum"),
    ({"pmos_length": 0.125}, "PMOS length .* minimum"),
    ({"nmos_length": 0.131}, "NMOS length .* 5 nm grid"),
    ({"pmos_length": 0.131}, "PMOS length .* 5 nm grid"),
]


# SPICE TEXT

def written(module, params, name):
    import hdl21 as h

    out = io.StringIO()
    h.netlist(module.netlist(params, name), out, fmt="spice")
    return out.getvalue()


def statements(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def instances(text):
    found = {}
    for statement in statements(text):
        words = statement.split()
        if not words[0].lower().startswith("x"):
            continue
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        terminals = [word for word in words[1:] if "=" not in word]
        found[words[0]] = {
            "model": terminals[-1],
            "nets": terminals[:-1],
            **{key.lower(): value.strip("'") for key, value in settings.items()},
        }
    return found


def subcircuit_ports(text, name):
    for statement in statements(text):
        words = statement.split()
        if words[0].upper() == ".SUBCKT" and words[1] == name:
            return tuple(words[2:])
    raise AssertionError(f"no subcircuit {name} in the netlist")


def flatten(text, top):
    """Every MOS of the written hierarchy as (path, model, {d, g, s, b: top net}, settings)."""
    cells, current = {}, None
    for statement in statements(text):
        words = statement.split()
        if words[0].upper() == ".SUBCKT":
            current = cells[words[1]] = {"ports": words[2:], "instances": []}
        elif words[0].upper() == ".ENDS":
            current = None
        elif current is not None:
            current["instances"].append(words)
        else:
            raise AssertionError(f"statement outside a subcircuit: {statement}")

    found = []

    def walk(cell, nets, path):
        for words in cells[cell]["instances"]:
            assert words[0].lower().startswith("x"), f"{words[0]} in {cell} is not a subcircuit instance"
            terminals = [word for word in words[1:] if "=" not in word]
            model, pins = terminals[-1], terminals[:-1]
            mapped = [nets.get(pin, f"{path}.{pin}".lstrip(".")) for pin in pins]
            if model in cells:
                assert len(pins) == len(cells[model]["ports"]), f"{words[0]} of {cell} has the wrong pin count"
                walk(model, dict(zip(cells[model]["ports"], mapped)), f"{path}.{words[0]}")
            else:
                assert model in MODELS, f"{words[0]} of {cell} is a {model}, not a kit MOS"
                settings = {key.lower(): value.strip("'") for key, value in
                            (word.split("=", 1) for word in words[1:] if "=" in word)}
                found.append((f"{path}.{words[0]}".lstrip("."), model, dict(zip("dgsb", mapped)), settings))

    walk(top, {port: port for port in cells[top]["ports"]}, "")
    return found


def micrometres(value):
    return si_number(value.lower()) * 1e6


def check_block_sizes(flat, expected):
    """Each MOS of a flattened block netlist against the block's unit: model, W, L, fingers and m = 1."""
    assert len(flat) == len(expected)
    for path, model, _, settings in flat:
        instance, unit = path.split(".")
        u = expected[(instance[1:], unit[1:])][0]
        assert model == u.model
        assert nm(micrometres(settings["w"])) == nm(u.total_width)
        assert nm(micrometres(settings["l"])) == nm(u.length)
        assert settings["ng"] == str(u.fingers)
        assert settings["m"] == "1"


def check_netlist(text, expected, sizes):
    """Every unit written once with its nets, and W, L and ng of its model as sizes gives them."""
    found = instances(text)

    assert sorted(found) == sorted(f"x{u.name}" for u in expected)
    for u in expected:
        device = found[f"x{u.name}"]
        width, length, fingers = sizes[device["model"]]
        assert device["model"] == u.model
        assert device["nets"] == [u.drain, u.gate, u.source, u.bulk]
        assert nm(micrometres(device["w"])) == nm(width * fingers), u.name
        assert nm(micrometres(device["l"])) == nm(length), u.name
        assert device["ng"] == str(fingers), u.name
    assert set(re.findall(r"\bm\s*=\s*'?([^'\s]+)", text)) == {"1"}


# MATCHED ROWS

def rows(found):
    return {row: sorted((u for u in found if u.row == row), key=lambda u: u.column)
            for row in sorted({u.row for u in found})}


def side(unit):
    # the drain net of every matched unit ends in its side letter
    return unit.drain[-1]


def check_centroids(found):
    for row, line in rows(found).items():
        columns = {}
        for u in line:
            if not u.dummy:
                columns.setdefault(side(u), []).append(u.column)

        assert sorted(columns) == ["A", "B"], f"row {row}"
        assert len(columns["A"]) == len(columns["B"]), f"row {row}"
        assert sum(columns["A"]) / len(columns["A"]) == sum(columns["B"]) / len(columns["B"]), f"row {row}"


def check_end_dummies(found, bulks, separated=False):
    """Each row contiguous, a dummy at each end, the dummies on the row's bulk net. Inside a row there
    is no dummy, or with separated one exactly between each two units of one side."""
    assert sorted(rows(found)) == sorted(bulks)
    for row, line in rows(found).items():
        assert [u.column for u in line] == list(range(line[0].column, line[0].column + len(line))), f"row {row}"
        assert line[0].dummy and line[-1].dummy, f"row {row}"
        for left, middle, right in zip(line, line[1:], line[2:]):
            if middle.dummy:
                assert separated and not left.dummy and not right.dummy, f"row {row}: {middle.name}"
                assert side(left) == side(right), f"row {row}: {middle.name}"
            elif separated and not left.dummy:
                assert side(left) != side(middle), f"row {row}: {left.name} and {middle.name}"

        active = line[1]
        for end in (line[0], line[-1]):
            assert (end.drain, end.gate, end.source, end.bulk) == (bulks[row],) * 4, end.name
            assert (end.model, end.width, end.length, end.fingers) == \
                (active.model, active.width, active.length, active.fingers), end.name
        assert {u.bulk for u in line} == {bulks[row]}, f"row {row}"


# BENCHES AT THE LOCKED CORNERS

def locked_corner(name):
    (corner,) = [c for c in tomllib.loads(LIMITS.read_text())["corner"] if c["name"] == name]
    return corner


def locked_row(name):
    (row,) = [s for s in tomllib.loads(LIMITS.read_text())["spec"] if s["name"] == name]
    return row


def run_bench(text, netlist, folder, names, corner_name="tt"):
    """A deck at a locked corner, with the corner's supply given as .param vdd after the title, as signoff does."""
    corner = locked_corner(corner_name)
    title, rest = text.split("\n", 1)
    return simulate(f"{title}\n.param vdd={corner['vdd']}\n{rest}", netlist, folder, names,
                    process=corner["process"], temp=corner["temp"])
