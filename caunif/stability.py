"""Stability bench: phase margin of every common-mode feedback loop, by a Tian probe.

Each loop is broken at the gate of its sense amplifier, the net `vcm`, in a copy of the netlist
in which one instance of the block carries the probe. The whole filter runs at code 64.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from caunif import measure, spice

ROOT = spice.ROOT
SENSE_NET = "vcm"

# loop name, block, the line of its parent that instantiates it, and its file
LOOPS = [
    ("gm_cell_a", "gm_cell", "XA ", "circuits/gyrator.sp"),
    ("gm_cell_b", "gm_cell", "XB ", "circuits/gyrator.sp"),
    ("gm_input", "gm_input", "XIN ", "circuits/caunif.sp"),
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
ac dec 40 1e3 1e10
let vx = v({node})
let ix = i({source})
let vr = real(vx)
let vi = imag(vx)
let ir = real(ix)
let ii = imag(ix)
wrdata voltage_run.txt vr vi ir ii
alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 40 1e3 1e10
let vx = v({node})
let ix = i({source})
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


def probed_block(block_text, block, probed_name):
    """The block under a new name, with its sense net cut at the amplifier's gate."""
    lines = block_text.splitlines()
    lines[0] = re.sub(rf"^\.subckt {block}\b", f".subckt {probed_name}", lines[0], flags=re.I)
    cut = 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[5].startswith("sg13_lv_") and words[2] == SENSE_NET:
            words[2] = SENSE_NET + "_x"
            lines[index] = " ".join(words)
            cut += 1
    if cut == 0:
        raise ValueError(f"{block} has no amplifier gate on net {SENSE_NET}")
    probe = [
        f"Vprobe {SENSE_NET}_x {SENSE_NET} dc 0 ac {{probe_v}}",
        f"Iprobe 0 {SENSE_NET}_x dc 0 ac {{probe_i}}",
    ]
    return "\n".join(lines[:-1] + probe + lines[-1:]) + "\n"


def probed_netlist(netlist_text, loop, block, instance_line, parent_file):
    """Leaf block with the probe, and the parents with one instance moved onto it."""
    probed_name = f"{block}_probed"
    parts = [probed_block(subckt(netlist_text, block), block, probed_name)]
    for name in spice.LEVELS:
        text = (ROOT / name).read_text()
        if name == parent_file:
            pattern = re.compile(rf"^({re.escape(instance_line)}.*)\b{block}\s*$", re.M)
            text, count = pattern.subn(rf"\1{probed_name}", text)
            if count != 1:
                raise ValueError(f"{instance_line.strip()} of {block} not found once in {name}")
        parts.append(text)
    return "\n".join(parts)


def node_names(loop, instance_line, parent_file):
    path = {"circuits/gyrator.sp": "xdut.xgyr.", "circuits/caunif.sp": "xdut."}[parent_file]
    path += instance_line.strip().lower() + "."
    return f"{path}{SENSE_NET}_x", f"v.{path}vprobe"


def run_loop(folder, loop, block, instance_line, parent_file):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "probed.sp").write_text(probed_netlist(netlist, loop, block, instance_line, parent_file))
    node, source = node_names(loop, instance_line, parent_file)
    (folder / "loop.sp").write_text(DECK.format(
        loop=loop, header=spice.header(levels=[]), root=ROOT, node=node, source=source,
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
    return measure.phase_margin_deg(freqs, loop_gain), abs(loop_gain[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for loop, block, instance_line, parent_file in LOOPS:
        margin, dc_gain = run_loop(folder / loop, loop, block, instance_line, parent_file)
        print(f"{loop}_loop_gain_db = {20 * np.log10(dc_gain):.1f}")
        print(f"phase_margin_deg = {margin:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"stability failed: {error}", file=sys.stderr)
        sys.exit(1)
