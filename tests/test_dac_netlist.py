"""circuits/dac.sp is typed out by circuits/dac.py and must match it, and its switches must give the table."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PINS = ["b0", "b1", "b2", "b3", "b4", "b5", "b6", "half"]


def load_generator():
    spec = importlib.util.spec_from_file_location("dac", ROOT / "circuits/dac.py")
    dac = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(dac)
    return dac


def parse(text):
    """Subcircuits as lists of (name, nodes, model, parameters), with comments stripped."""
    subckts, current = {}, None
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "devices": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=") for word in words[1:] if "=" in word)
            current["devices"].append((words[0], plain[:-1], plain[-1], parameters))
    return subckts


def flatten(subckts, name, prefix="", mapping=None):
    """Every primitive device of a subcircuit, with its own subcircuits expanded."""
    mapping = mapping or {}
    devices = []
    for device, nodes, model, parameters in subckts[name]["devices"]:
        nodes = [mapping.get(node, node if node in ("vdd", "vss") else prefix + node) for node in nodes]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], nodes))
            devices += flatten(subckts, model, f"{prefix}{device}.", inner)
        else:
            devices.append((prefix + device, nodes, model, parameters))
    return devices


def logic_levels(switches, inputs):
    """Static levels of the gate nets: a net is high when on devices reach vdd and low when they reach vss."""
    levels = dict(inputs, vdd=1, vss=0)
    for _ in range(20):
        changed = False
        for target in (0, 1):
            rail = "vdd" if target else "vss"
            reached = {rail}
            grown = True
            while grown:
                grown = False
                for _, (drain, gate, source, _), model, _ in switches:
                    on = levels.get(gate) == (0 if "pmos" in model else 1)
                    if on and (drain in reached) != (source in reached):
                        reached |= {drain, source}
                        grown = True
            for net in reached - {rail}:
                if levels.get(net) != target:
                    assert levels.get(net) is None, f"{net} is driven both ways"
                    levels[net] = target
                    changed = True
        if not changed:
            return levels
    raise AssertionError("gate levels did not settle")


def steered_cells(devices, code, half):
    """Sixteenths of a unit that reach the core node g, and the names of the cells that carry them."""
    switches = [d for d in devices if "mos" in d[2] and d[3].get("l") == "0.13u"]
    inputs = {pin: (code >> bit) & 1 for bit, pin in enumerate(PINS[:7])}
    inputs["half"] = half
    levels = logic_levels(switches, inputs)
    cascodes = {d[1][2]: d[1][0] for d in devices if "mos" in d[2] and d[3].get("l") == "0.5u"}
    on = set()
    total = 0
    for name, nodes, model, parameters in devices:
        if "mos" not in model:
            continue
        drain, gate, source, _ = nodes
        if source != "vss" or drain == gate:
            continue
        if gate == "nq":
            weight = int(parameters["ng"])
        elif name.endswith("XUB"):
            weight = 16 * int(parameters["ng"])
        else:
            continue
        reached, grown = {cascodes[drain]}, True
        while grown:
            grown = False
            for _, (near, gate, far, _), kind, _ in switches:
                if "nmos" not in kind or levels.get(gate) != 1:
                    continue
                for start, end in ((near, far), (far, near)):
                    if start in reached and start != "vdd" and end not in reached:
                        reached.add(end)
                        grown = True
        assert ("g" in reached) != ("vdd" in reached), f"{name} is steered to both or neither at code {code}"
        if "g" in reached:
            on.add(name)
            total += weight
    return total, on


def expected(dac, code, half):
    segment, low = divmod(code, 8)
    total = dac.BASE + sum(7 * dac.SEGMENTS[k] + dac.STEPS[k + 1] for k in range(segment))
    return total + low * dac.SEGMENTS[segment] + half * dac.HALVES[code // 16]


@pytest.fixture(scope="module")
def generator():
    return load_generator()


@pytest.fixture(scope="module")
def devices(generator):
    return flatten(parse((ROOT / "circuits/dac.sp").read_text()), "dac")


def test_dac_netlist_is_current(generator):
    assert (ROOT / "circuits/dac.sp").read_text() == generator.netlist()


def test_every_code_steers_the_table(generator, devices):
    for code in range(128):
        for half in (0, 1):
            assert steered_cells(devices, code, half)[0] == expected(generator, code, half), (code, half)


def test_boundaries_only_add_the_step_cell(devices):
    for segment in range(1, 16):
        for half in (0, 1):
            _, before = steered_cells(devices, 8 * segment - 1, half)
            _, after = steered_cells(devices, 8 * segment, half)
            if segment % 2 == 0 and half:
                before -= {name for name in before if "XFH" in name}
                after -= {name for name in after if "XFH" in name}
            assert before <= after, segment
            assert {name.split(".")[-1] for name in after - before} == {f"XFE{segment}"}, segment


def test_swapped_line_gates_break_the_table(generator):
    text = generator.netlist().replace("XL5T g t5 m5", "XL5T g t5n m5").replace("XL5N vdd t5n m5", "XL5N vdd t5 m5")
    broken = flatten(parse(text), "dac")
    assert steered_cells(broken, 40, 0)[0] != expected(generator, 40, 0)


def test_a_lost_switch_leaves_a_cell_floating(generator):
    broken = flatten(parse(generator.netlist().replace("XL5T g t5 m5", "XL5T g vss m5")), "dac")
    with pytest.raises(AssertionError, match="XFE5"):
        steered_cells(broken, 40, 0)
