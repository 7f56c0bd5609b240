"""Calibration bench: the search logic trims the whole filter on the 36 MHz pilot.

A transient of the transistor netlist runs with the logic co-simulated in Icarus until `done`
rises; the code found is then held and an .ac run of the same netlist gives the notch and the
image rejection. With --start-us the transient starts from a dead chip instead of its operating
point: the supply ramps from zero in 0.1 us, and rst_n and start are released that many
microseconds after the ramp.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from caunif import measure, spice

ROOT = spice.ROOT
PILOT_HZ = 36e6
PERIOD = 1 / PILOT_HZ
STOP_US = 24
RAMP_US = 0.1
# held-code sweeps: points, start and stop
SPAN = (1601, 30e6, 46e6)
WIDE_SPAN = (1401, 10e6, 80e6)
CODE_BITS = ["d0", "d1", "d2", "d3", "d4", "d5", "d6"]

TRANSIENT = """\
* calibration transient with the search logic in Icarus
{header}
.include {root}/benches/fixture.inc
* KLU takes a third of the time of the default solver here; .noise is not run in this deck.
* Looser tolerances and 0.5 ns steps cut the CPU time by a third, and the code found is checked
* against the .ac search in every run.
.options klu reltol=3e-3 vntol=3u abstol=1e-11
{supply}

* 200 mVpp pilot from the 100 ohm source
{pilot_lines}

* clock, rising edge centred on each rising zero crossing of the pilot
Vclk clkd 0 pulse(0 {{vdd}} {edge} 0.2n 0.2n {high} {period})
Rclk clkd clk 50

* logic pins
Vrst rstd 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
Vstart startd 0 pwl(0 {start_level} {release} {start_level} {release_end} {{vdd}})
Vlow low 0 0

* search logic; the instance lists each vector from its top bit down
Abridge_in [ low low low low low low low low cmp startd rstd clk ]
+ [ dci6 dci5 dci4 dci3 dci2 dci1 dci0 dmanual dcmp dstart drst dclk ] to_logic
.model to_logic adc_bridge(in_low={threshold} in_high={threshold} rise_delay=1p fall_delay=1p)
Asearch [ dci6 dci5 dci4 dci3 dci2 dci1 dci0 dmanual dcmp dstart drst dclk ]
+ [ dsample_l ddone den_l daz_l dhalf_l dc6 dc5 dc4 dc3 dc2 dc1 dc0 ] search
.model search d_cosim simulation="ivlng" sim_args=["search.vvp"] delay=10p
* The logic's edges take 0.2 ns, like the clock's. With 50 ps edges the step failed at tt as done,
* en and half switched together.
Abridge_out [ dsample_l ddone den_l daz_l dhalf_l dc6 dc5 dc4 dc3 dc2 dc1 dc0 ]
+ [ dsample done den daz dhalf d6 d5 d4 d3 d2 d1 d0 ] to_pins
.model to_pins dac_bridge(out_low=0 out_high={vdd_value} out_undef={threshold} t_rise=0.2n t_fall=0.2n)

.control
set num_threads=1
save v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(dhalf) v(cmp) v(daz) v(den)
stop when v(done) gt {threshold}
tran 0.5n {stop}u 0 0.5n
let last = length(v(done)) - 1
let finished = v(done)[last] gt {threshold}
let code = 0
{code_lines}
let stop_us = (time[last] - {release}) * 1e6
echo "finished = $&finished"
echo "code = $&code"
echo "search_us = $&stop_us"
.endc
.end
"""

AC = """\
* calibration .ac at the code held by the logic
{header}
.include {root}/benches/fixture.inc
.include {root}/benches/code_pins.inc

Vs sp sn dc 0 ac 1

* The operating point starts from gmin stepping, as in the .ac search.
.options noopiter

.control
set num_threads=1
alterparam code = {code}
alterparam half = 1
reset
ac lin {points} {start} {stop}
let gain = mag((v(outp)-v(outn))/(v(a1)-v(a2)))
let share = mag((v(xdut.xin.sp)-v(xdut.xin.sn))/(v(xdut.xp)-v(xdut.xn)))
wrdata {data} gain share
.endc
.end
"""


SEARCH = """\
* calibration: the benches' own .ac trim search on the same netlist, for comparison
{header}
.include {root}/benches/fixture.inc
.include {root}/benches/code_pins.inc

Vs sp sn dc 0 ac 1

.include {root}/benches/trim.ctl
.end
"""


def code_lines(threshold):
    return "\n".join(
        f"let code = code + {2**bit} * (v({name})[last] gt {threshold})" for bit, name in enumerate(CODE_BITS)
    )


def build_logic(folder):
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(folder / "search.vvp"),
         str(ROOT / "rtl/search_cosim.sv"), str(ROOT / "rtl/search.sv")],
        check=True,
    )


def start_conditions(start_us):
    """Supply, pilot and the release of rst_n and start: 40 ns into a run from the operating
    point, or start_us after a supply ramp from zero."""
    if start_us is None:
        release = 40e-9
        conditions = {
            "supply": "",
            "pilot_lines": f"Vpilotp sp 0 sin(0 0.05 {PILOT_HZ} 0 0 0)\nVpilotn sn 0 sin(0 -0.05 {PILOT_HZ} 0 0 0)",
            "start_level": "{vdd}",
        }
    else:
        release = (RAMP_US + start_us) * 1e-6
        conditions = {
            "supply": f"* supply ramp from zero\n.param ramp_start=0 ramp_time={RAMP_US}u",
            # A source tied to ground holds the far plates of the pins' 10 nF coupling capacitors,
            # which then charge through the input bias for milliseconds, so it floats here.
            "pilot_lines": f"Vpilot sp sn sin(0 0.1 {PILOT_HZ} 0 0 0)",
            "start_level": "0",
        }
    return dict(conditions, release=f"{release:.6e}", release_end=f"{release + 0.2e-9:.6e}")


def transient(folder, vdd, paths, start_us=None):
    stop = STOP_US + (0 if start_us is None else RAMP_US + start_us)
    deck = TRANSIENT.format(
        **paths,
        **start_conditions(start_us),
        edge=f"{PERIOD - 0.1e-9:.6e}",
        high=f"{PERIOD / 2 - 0.2e-9:.6e}",
        period=f"{PERIOD:.6e}",
        threshold=vdd / 2,
        vdd_value=vdd,
        stop=f"{stop:g}",
        code_lines=code_lines(vdd / 2),
    )
    (folder / "transient.sp").write_text(deck)
    found = spice.figures(spice.run("transient.sp", folder))
    if spice.one(found, "finished") != 1:
        raise spice.SimulationError(f"done did not rise within {stop:g} us")
    return int(spice.one(found, "code")), spice.one(found, "search_us")


def ac_search(folder, paths):
    (folder / "search.sp").write_text(SEARCH.format(**paths))
    return int(spice.one(spice.figures(spice.run("search.sp", folder)), "trim_code"))


def held_code_sweep(folder, code, paths, span=SPAN, name="ac"):
    points, start, stop = span
    data_file = f"{name}_gain.txt"
    (folder / f"{name}.sp").write_text(
        AC.format(**paths, code=code, points=points, start=start, stop=stop, data=data_file)
    )
    spice.run(f"{name}.sp", folder)
    data = np.loadtxt(folder / data_file)
    if data.ndim != 2 or data.shape[1] != 4:
        raise spice.SimulationError(f"{data_file} does not hold a sweep of gain and servo share")
    return data[:, 0], data[:, 1], data[:, 3]


def notch_hz(folder, code, paths, freqs, gains):
    """The notch, looked for again over a wide span when the code puts it outside the pilot's
    neighbourhood, as after a search spoiled at power-up."""
    lowest = int(np.argmin(np.abs(gains)))
    if 0 < lowest < len(gains) - 1:
        return measure.least_gain_hz(freqs, gains)
    wide_freqs, wide_gains, _ = held_code_sweep(folder, code, paths, WIDE_SPAN, "ac_wide")
    return measure.least_gain_hz(wide_freqs, wide_gains)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--start-us", type=float, help="start from a supply ramp, this long after it")
    start_us = parser.parse_args().start_us
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    paths = {"header": spice.header(), "root": ROOT}
    build_logic(folder)
    code, search_us = transient(folder, vdd, paths, start_us)
    freqs, gains, shares = held_code_sweep(folder, code, paths)
    notch = notch_hz(folder, code, paths, freqs, gains)
    print(f"code = {code}")
    print(f"ac_search_code = {ac_search(folder, paths)}")
    print(f"search_us = {search_us:.3f}")
    print(f"notch_mhz = {notch / 1e6:.4f}")
    print(f"notch_error_pct = {measure.notch_error_pct(notch):.4f}")
    print(f"ir_db = {measure.image_rejection_db(freqs, gains):.3f}")
    print(f"gain_db = {20 * np.log10(measure.gain_at(freqs, gains, measure.WANTED_HZ)):.3f}")
    # the share of the swing across X that reaches the servo's capacitors
    for frequency in (measure.IMAGE_HZ, measure.WANTED_HZ):
        share = measure.gain_at(freqs, shares, frequency)
        print(f"servo_share_{frequency / 1e6:.0f}mhz_db = {20 * np.log10(share):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, subprocess.CalledProcessError, ValueError, OSError) as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        sys.exit(1)
