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

# loop name, block, the line of its parent that instantiates it, its file, and the cut nets with
# the sign of the probe on each
# The ring through the two cells' common-mode paths is positive feedback whose gain stays below
# one at every frequency, so it has no phase margin; its gain margin is printed instead.
RINGS = {"cell_ring"}
LOOPS = [
    ("gm_cell_a", "gm_cell", "XA ", "circuits/gyrator.sp", [("vcm", 1)]),
    ("gm_cell_b", "gm_cell", "XB ", "circuits/gyrator.sp", [("vcm", 1)]),
    ("gm_input", "gm_input", "XIN ", "circuits/caunif.sp", [("vcm", 1)]),
    ("offset_servo", "gm_input", "XIN ", "circuits/caunif.sp", [("sp", 1), ("sn", -1)]),
    ("cell_ring", "gm_cell", "XA ", "circuits/gyrator.sp", [("inp", 1), ("inn", 1)]),
]

DECK = """\
* stability: Tian probe in the {loop} loop
{header}
.include probed.sp
.include {root}/benches/fixture.inc
.include {root}/benches/code_pins.inc
.param probe_v=1 probe_i=0

Vs sp sn dc 0 ac 0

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


def probed_block(block_text, block, probed_name, nets):
    """The block under a new name, with each net cut at the gates on it and a probe in the cut."""
    lines = block_text.splitlines()
    lines[0] = re.sub(rf"^\.subckt {block}\b", f".subckt {probed_name}", lines[0], flags=re.I)
    probes = []
    for net, sign in nets:
        cut = 0
        for index, line in enumerate(lines):
            words = line.split()
            if len(words) > 5 and words[0].upper().startswith("X") and words[5].startswith("sg13_lv_") and words[2] == net:
                words[2] = net + "_x"
                lines[index] = " ".join(words)
                cut += 1
        if cut == 0:
            raise ValueError(f"{block} has no gate on net {net}")
        probes += [
            f"Vprobe_{net} {net}_x {net} dc 0 ac {{{sign}*probe_v}}",
            f"Iprobe_{net} 0 {net}_x dc 0 ac {{{sign}*probe_i}}",
        ]
    return "\n".join(lines[:-1] + probes + lines[-1:]) + "\n"


def probed_netlist(netlist_text, block, instance_line, parent_file, nets):
    """Leaf block with the probe, and the parents with one instance moved onto it."""
    probed_name = f"{block}_probed"
    parts = [probed_block(subckt(netlist_text, block), block, probed_name, nets)]
    for name in spice.LEVELS:
        text = (ROOT / name).read_text()
        if name == parent_file:
            pattern = re.compile(rf"^({re.escape(instance_line)}.*)\b{block}\s*$", re.M)
            text, count = pattern.subn(rf"\1{probed_name}", text)
            if count != 1:
                raise ValueError(f"{instance_line.strip()} of {block} not found once in {name}")
        parts.append(text)
    return "\n".join(parts)


def probe_vectors(instance_line, parent_file, nets):
    """The half circuit's voltage and current at the cut, as nutmeg expressions."""
    path = {"circuits/gyrator.sp": "xdut.xgyr.", "circuits/caunif.sp": "xdut."}[parent_file]
    path += instance_line.strip().lower() + "."
    voltage = " + ".join(f"({sign})*v({path}{net}_x)" for net, sign in nets)
    current = " + ".join(f"({sign})*i(v.{path}vprobe_{net})" for net, sign in nets)
    return f"({voltage})/{len(nets)}", f"({current})/{len(nets)}"


def run_loop(folder, loop, block, instance_line, parent_file, nets):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "probed.sp").write_text(probed_netlist(netlist, block, instance_line, parent_file, nets))
    voltage, current = probe_vectors(instance_line, parent_file, nets)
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
    for loop, block, instance_line, parent_file, nets in LOOPS:
        freqs, loop_gain = run_loop(folder / loop, loop, block, instance_line, parent_file, nets)
        peak = 20 * np.log10(np.max(np.abs(loop_gain)))
        print(f"{loop}_loop_gain_db = {20 * np.log10(abs(loop_gain[0])):.1f}")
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
