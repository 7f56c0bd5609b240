"""Stability bench: phase margin of every feedback loop of the filter, by a Tian probe.

Each loop is broken at the gates on its nets in a copy of the netlist in which one instance of
the block carries the probe. A loop through a pair of nets is probed in its differential or
common mode, with the sources of the two sides driven in or out of phase, and the loop gain is
that of the half circuit. The whole filter runs at code 64.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from caunif import measure, spice

ROOT = spice.ROOT

# loop name, block, the instance of the gyrator's cell it sits in (none outside the gyrator), and
# the cut nets with the sign of the probe on each
# The ring through the two cells' common-mode paths is positive feedback whose gain stays below
# one at every frequency, so it has no phase margin; its gain margin is printed instead.
RINGS = {"cell_ring"}
LOOPS = [
    ("gm_cell_a", "gyrator", "xa", [("vcm", 1)]),
    ("gm_cell_b", "gyrator", "xb", [("vcm", 1)]),
    ("gm_input", "gm_input", None, [("vcm", 1)]),
    ("offset_servo", "gm_input", None, [("sp", 1), ("sn", -1)]),
    ("cell_ring", "gyrator", "xa", [("inp", 1), ("inn", 1)]),
]
INSTANCES = {"gyrator": "XGYR", "gm_input": "XIN"}

DECK = """\
* stability: Tian probe in the {loop} loop
{header}
.include probed.sp
.include {root}/benches/fixture.inc
.include {root}/benches/code_pins.inc
.param probe_v=1 probe_i=0

Vs sp sn dc 0 ac 0

* Newton from the initial guess failed on the offset servo's loop at tt, gmin stepping does not.
.options noopiter

.control
set num_threads=1
set wr_singlescale
op
ac dec 40 10 1e10
let vx = {voltage}
let ix = {current}
let vr = real(vx)
let vi = imag(vx)
let ir = real(ix)
let ii = imag(ix)
wrdata voltage_run.txt vr vi ir ii
alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 40 10 1e10
let vx = {voltage}
let ix = {current}
let vr = real(vx)
let vi = imag(vx)
let ir = real(ix)
let ii = imag(ix)
wrdata current_run.txt vr vi ir ii
.endc
.end
"""


def subckt(text, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def cut_gates(text, name, probed_name, cuts):
    """A subcircuit under a new name, with each cut net opened at the gates on it and a probe in
    the cut. A cut is (net, sign, owner): with an owner, only devices with a drain or source on one
    of the owner's nets are cut."""
    lines = subckt(text, name).splitlines()
    lines[0] = re.sub(rf"^\.subckt {name}\b", f".subckt {probed_name}", lines[0], flags=re.I)
    probes = []
    for net, sign, owner in cuts:
        count = 0
        for index, line in enumerate(lines):
            words = line.split()
            if not (len(words) > 5 and words[0].upper().startswith("X") and words[5].startswith("sg13_lv_")):
                continue
            if words[2].lower() != net or (owner and not any(w.lower().startswith(owner + "_") for w in (words[1], words[3]))):
                continue
            words[2] = net + "_x"
            lines[index] = " ".join(words)
            count += 1
        if count == 0:
            raise ValueError(f"{name} has no gate on net {net} to cut")
        probes += [
            f"Vprobe_{net} {net}_x {net} dc 0 ac {{{sign}*probe_v}}",
            f"Iprobe_{net} 0 {net}_x dc 0 ac {{{sign}*probe_i}}",
        ]
    return "\n".join(lines[:-1] + probes + lines[-1:]) + "\n"


def cell_port_map(instance):
    """Nets of the gyrator that a gm_cell instance's ports connect to, from the schematic."""
    gyrator = (ROOT / "circuits/gyrator.sp").read_text()
    cell = re.search(r"^\.subckt gm_cell (.*)$", (ROOT / "circuits/gm_cell.sp").read_text(), re.M)
    line = re.search(rf"^{instance} (.*) gm_cell\s*$", gyrator, re.M | re.I)
    if not cell or not line:
        raise ValueError(f"no gm_cell instance {instance} in the schematic")
    return dict(zip(cell[1].split(), line[1].split()))


def probed_netlist(netlist_text, block, instance, nets):
    """The probed block, and the top level with its instance moved onto it.

    Returns the netlist and the path of the probe's nets under the top level. The gyrator comes
    either as the schematic, with its two gm_cell instances, or flat from the extraction, where a
    cell's own nets carry its instance name (xa_vcm) and its ports are the gyrator's nets.
    """
    parts = []
    top_instance = INSTANCES[block]
    path = f"xdut.{top_instance.lower()}."
    if instance and re.search(r"\bgm_cell\s*$", subckt(netlist_text, "gyrator"), re.M):
        parts.append(cut_gates(netlist_text, "gm_cell", "gm_cell_probed", [(net, sign, None) for net, sign in nets]))
        gyrator = subckt(netlist_text, "gyrator").replace(".subckt gyrator", ".subckt gyrator_probed", 1)
        gyrator, count = re.subn(rf"^({instance} .*)\bgm_cell\s*$", r"\1gm_cell_probed", gyrator, flags=re.M | re.I)
        if count != 1:
            raise ValueError(f"gm_cell instance {instance} not found once in the gyrator")
        parts.append(gyrator)
        path += f"{instance}."
        names = [net for net, _ in nets]
    elif instance:
        ports = cell_port_map(instance.upper())
        names = [ports.get(net, f"{instance}_{net}") for net, _ in nets]
        cuts = [(name, sign, instance if net in ports else None) for name, (net, sign) in zip(names, nets)]
        parts.append(cut_gates(netlist_text, "gyrator", "gyrator_probed", cuts))
    else:
        parts.append(cut_gates(netlist_text, block, f"{block}_probed", [(net, sign, None) for net, sign in nets]))
        names = [net for net, _ in nets]

    probed_name = "gyrator_probed" if block == "gyrator" else f"{block}_probed"
    top = (ROOT / spice.TOP).read_text()
    top, count = re.subn(rf"^({top_instance} .*)\b{block}\s*$", rf"\1{probed_name}", top, flags=re.M)
    if count != 1:
        raise ValueError(f"{top_instance} of {block} not found once in {spice.TOP}")
    parts.append(top)
    return "\n".join(parts), path, names


def probe_vectors(path, names, nets):
    """The half circuit's voltage and current at the cut, as nutmeg expressions."""
    voltage = " + ".join(f"({sign})*v({path}{name}_x)" for name, (_, sign) in zip(names, nets))
    current = " + ".join(f"({sign})*i(v.{path}vprobe_{name})" for name, (_, sign) in zip(names, nets))
    return f"({voltage})/{len(nets)}", f"({current})/{len(nets)}"


def run_loop(folder, loop, block, instance, nets):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    probed, path, names = probed_netlist(netlist, block, instance, nets)
    (folder / "probed.sp").write_text(probed)
    voltage, current = probe_vectors(path, names, nets)
    (folder / "loop.sp").write_text(DECK.format(
        loop=loop, header=spice.header(levels=[]), root=ROOT, voltage=voltage, current=current,
    ))
    spice.run("loop.sp", folder)
    first = np.loadtxt(folder / "voltage_run.txt", ndmin=2)
    second = np.loadtxt(folder / "current_run.txt", ndmin=2)
    if first.shape != second.shape or first.shape[1] != 5:
        raise ValueError(f"the probe runs of {loop} do not match")
    freqs = first[:, 0]
    loop_gain = measure.tian_loop_gain(
        first[:, 1] + 1j * first[:, 2], first[:, 3] + 1j * first[:, 4],
        second[:, 1] + 1j * second[:, 2], second[:, 3] + 1j * second[:, 4],
    )
    np.savetxt(folder / "loop_gain.txt", np.column_stack([freqs, loop_gain.real, loop_gain.imag]))
    return freqs, loop_gain


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for loop, block, instance, nets in LOOPS:
        freqs, loop_gain = run_loop(folder / loop, loop, block, instance, nets)
        peak = 20 * np.log10(np.max(np.abs(loop_gain)))
        print(f"{loop}_loop_gain_db = {20 * np.log10(abs(loop_gain[0])):.1f}")
        if loop == "offset_servo":
            # the loop gain left at the notch bounds the loss that the servo adds there
            at_notch = np.interp(36e6, freqs, np.abs(loop_gain))
            print(f"{loop}_gain_at_36mhz_db = {20 * np.log10(at_notch):.1f}")
        if loop in RINGS:
            print(f"{loop}_gain_margin_db = {-peak:.1f}")
        else:
            print(f"phase_margin_deg = {measure.phase_margin_deg(freqs, loop_gain):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"stability failed: {error}", file=sys.stderr)
        sys.exit(1)
