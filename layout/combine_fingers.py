"""Combines the identical fingers of Magic's extracted gyrator into one instance each, with m.

Magic extracts every finger of the drawn core as a device of its own, about 3,400 PSP instances,
and ngspice then spends over ten times as long on a bench as with the schematic. Fingers with the
same nets, model and geometry are exact copies, so each such group becomes one instance with m set
to its size. Everything else, the capacitances included, is copied unchanged.

    python3 layout/combine_fingers.py build/extracted/gyrator.spice build/extracted/gyrator_combined.spice
"""
import re
import sys
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def finger(fields):
    """Nets, model and geometry of one extracted MOS line, drain and source in a fixed order."""
    drain, gate, source, bulk, model = fields[1:6]
    values = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals:
            raise NetlistError(f"no value in '{field}' of {fields[0]}")
        values[name.lower()] = value
    missing = [name for name in GEOMETRY if name not in values]
    if missing:
        raise NetlistError(f"{fields[0]} has no {', '.join(missing)}")
    # the same finger may come with drain and source either way round
    if source < drain:
        drain, source = source, drain
        values = {SWAPPED.get(name, name): value for name, value in values.items()}
    extra = " ".join(f"{name}={values[name]}" for name in sorted(values) if name not in GEOMETRY)
    geometry = " ".join(f"{name}={values[name]}" for name in GEOMETRY)
    return (drain, gate, source, bulk, model, f"{geometry} {extra}".strip())


def combine(text):
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's netlist")
    start = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    end = [number for number, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        raise NetlistError("expected exactly one subcircuit")

    groups = {}
    others = []
    for line in lines[start[0] + 1:end[0]]:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MODELS:
            key = finger(fields)
            # a dummy with every terminal on one net carries no current and no charge
            if len(set(key[:4])) == 1:
                continue
            groups[key] = groups.get(key, 0) + 1
        else:
            others.append(line)
    if not groups:
        raise NetlistError("no MOS fingers found")

    combined = [
        f"XF{number} {drain} {gate} {source} {bulk} {model} {parameters} m={count}"
        for number, ((drain, gate, source, bulk, model, parameters), count) in enumerate(groups.items())
    ]
    head = lines[:start[0]] + ["* identical fingers combined by layout/combine_fingers.py"]
    return "\n".join(head + [lines[start[0]]] + combined + others + lines[end[0]:]) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: combine_fingers.py EXTRACTED COMBINED")
    source = Path(sys.argv[1])
    try:
        result = combine(source.read_text())
    except (NetlistError, OSError) as error:
        sys.exit(f"combine_fingers: {source}: {error}")
    Path(sys.argv[2]).write_text(result)
    count = sum(1 for line in result.splitlines() if line.startswith("XF"))
    print(f"{source}: {count} combined MOS instances")


if __name__ == "__main__":
    main()
