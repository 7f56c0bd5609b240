#!/usr/bin/env python3
"""Writes circuits/dac.sp, the segmented gm DAC, from the cell counts below."""
from pathlib import Path

# Sizes in sixteenths of a unit cell (1u/20u, iref/76). The code runs through sixteen segments of
# eight codes. SEGMENTS[k] is the LSB of segment k, and its bits 0 to 2 carry 1, 2 and 4 LSB.
# STEPS[k] is the cell that turns on as the code enters segment k. Each LSB is the largest that
# keeps the gm step at the start of its segment under 0.545 % at tt, at both fast corners and at
# ss_1p08V_m20C, so the steps stay nearly even in log. ff_1p32V_85C sets the low segments, and
# ss_1p08V_m20C and ff_1p32V_m20C the high ones. HALVES[m] is the half-LSB cell for codes 16m to
# 16m+15, half the mean LSB of its two segments.
BASE = 1132
SEGMENTS = [10, 10, 11, 12, 13, 15, 16, 18, 20, 21, 23, 26, 28, 31, 35, 40]
STEPS = [None, 10, 11, 12, 13, 15, 16, 18, 19, 21, 23, 25, 28, 31, 34, 39]
HALVES = [round((SEGMENTS[2 * m] + SEGMENTS[2 * m + 1]) / 4) for m in range(8)]

NMOS_MIN = "sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u"
PMOS_MIN = "sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u"


def number(value):
    return f"{value:.4g}"


def cascode(width):
    """Cascode device of the given width in um, in fingers of 4 um or less (the PSP model
    misreads wide single fingers)."""
    fingers = -(-width // 4)
    if fingers > 1:
        fingers = int(fingers)
        return (f"w={number(width)}u l=0.5u ng={fingers} ad={number(0.1 * width)}p as={number(0.1 * width)}p "
                f"pd={number(1.2 * width)}u ps={number(1.2 * width)}u")
    return (f"w={number(width)}u l=0.5u ad={number(0.2 * width)}p as={number(0.2 * width)}p "
            f"pd={number(2 * (width + 0.2))}u ps={number(2 * (width + 0.2))}u")


def fine(name, drain, count):
    """Sixteenth cells 0.5u/10u off nq, and their cascode off qd."""
    width = 0.5 * count
    return [
        f"XF{name} f{name} nq vss vss sg13_lv_nmos w={number(width)}u l=10u ng={count} "
        f"ad={number(0.05 * count)}p as={number(0.05 * count)}p pd={number(0.6 * count)}u ps={number(0.6 * count)}u"
        f" ; {count} sixteenth cells",
        f"XG{name} {drain} qd f{name} vss sg13_lv_nmos {cascode(width / 2)} ; cascode at the cells' density",
    ]


def thermometer(k):
    """True and inverted lines that are high from segment k upward."""
    if k == 8:
        return "b6t", "b6n"
    if k % 2 == 0:
        return f"u{k // 2}", f"u{k // 2}n"
    return f"t{k}", f"t{k}n"


def odd_decoder():
    """t<2m+1> = u<m+1> or (u<m> and b3), as a NOR, AOI21 or NAND and an inverter."""
    lines = ["* odd segments, t<k> is high from segment k upward"]
    for k in range(1, 16, 2):
        below = thermometer(k - 1)[0] if k > 1 else None
        above = thermometer(k + 1)[0] if k < 15 else None
        out = f"t{k}n"
        if below is None:
            lines += [
                f"XO{k}P1 o{k}a {above} vdd vdd {PMOS_MIN} ; series pull-up",
                f"XO{k}P2 {out} b3t o{k}a vdd {PMOS_MIN} ; series pull-up",
                f"XO{k}N1 {out} {above} vss vss {NMOS_MIN} ; minimum",
                f"XO{k}N2 {out} b3t vss vss {NMOS_MIN} ; minimum",
            ]
        elif above is None:
            lines += [
                f"XO{k}P1 {out} {below} vdd vdd {PMOS_MIN} ; minimum",
                f"XO{k}P2 {out} b3t vdd vdd {PMOS_MIN} ; minimum",
                f"XO{k}N1 {out} {below} o{k}b vss {NMOS_MIN} ; series pull-down",
                f"XO{k}N2 o{k}b b3t vss vss {NMOS_MIN} ; series pull-down",
            ]
        else:
            lines += [
                f"XO{k}P1 o{k}a {above} vdd vdd {PMOS_MIN} ; series pull-up",
                f"XO{k}P2 {out} {below} o{k}a vdd {PMOS_MIN} ; minimum",
                f"XO{k}P3 {out} b3t o{k}a vdd {PMOS_MIN} ; minimum",
                f"XO{k}N1 {out} {above} vss vss {NMOS_MIN} ; minimum",
                f"XO{k}N2 {out} {below} o{k}b vss {NMOS_MIN} ; series pull-down",
                f"XO{k}N3 o{k}b b3t vss vss {NMOS_MIN} ; series pull-down",
            ]
        lines += [
            f"XJ{k}N t{k} {out} vss vss {NMOS_MIN} ; minimum",
            f"XJ{k}P t{k} {out} vdd vdd {PMOS_MIN} ; minimum",
        ]
    return lines


def steering(name, cell, high, low, on, off, width=1, reason="short switch, small drop"):
    """A pair of switches that takes the cell to node high while gate on is high, else to node low."""
    size = (f"w={number(width)}u l=0.13u ad={number(0.34 * width)}p as={number(0.34 * width)}p "
            f"pd={number(2 * (width + 0.34))}u ps={number(2 * (width + 0.34))}u")
    return [
        f"X{name}T {high} {on} {cell} vss sg13_lv_nmos {size} ; {reason}",
        f"X{name}N {low} {off} {cell} vss sg13_lv_nmos {size} ; matches X{name}T",
    ]


def line_node(k):
    return "g" if k == 0 else "vdd" if k == 16 else f"m{k}"


def segment_lines():
    lines = ["* segment lines, m<k> on the core from segment k upward"]
    for k in range(1, 16):
        lines += steering(f"L{k}", f"m{k}", "g", "vdd", *thermometer(k), width=2,
                          reason="carries up to eight LSBs of its segment")
    lines.append("* wire along two segments' cells")
    lines += [f"CM{k} m{k} vss 10f" for k in range(1, 16)]
    return lines


def segment_bits(k):
    lsb = SEGMENTS[k]
    lines = [f"* segment {k}: LSB of {lsb}/16 unit"]
    for bit in range(3):
        count = lsb << bit
        name = f"{k}b{bit}"
        lines += fine(name, f"x{name}", count)
        lines += steering(f"S{name}", f"x{name}", line_node(k), line_node(k + 1), f"b{bit}t", f"b{bit}n")
    return lines


def half_cell(m):
    half = HALVES[m]
    lines = fine(f"H{m}", f"xH{m}", half)
    node = "m14" if m == 7 else f"h{m}"
    lines += steering(f"SH{m}", f"xH{m}", node, "vdd", "halft", "halfn")
    if m < 7:
        line, inverse = thermometer(2 * m + 2)
        lines += steering(f"LH{m}", node, "vdd", line_node(2 * m), line, inverse)
    return lines


def decoder_inverters():
    """True lines of the decoder's outputs. u4 is b6 itself."""
    out = []
    for k in (1, 2, 3, 5, 6, 7):
        out.append(f"XI{k}N u{k} u{k}n vss vss {NMOS_MIN} ; minimum")
        out.append(f"XI{k}P u{k} u{k}n vdd vdd {PMOS_MIN} ; minimum")
    return out


def netlist():
    units, rest = divmod(BASE, 16)
    code64 = BASE + sum(7 * SEGMENTS[k] + STEPS[k + 1] for k in range(8))
    core_unit = code64 / 16 * 2.5 / 76 / 6
    out = [
        "* Generated by circuits/dac.py from its cell table, do not edit by hand",
        "* 7-bit current-steering DAC in sixteen segments, one core mirrored to five outputs",
        ".subckt dac vdd vss b0 b1 b2 b3 b4 b5 b6 half iref itail1 itail2 ineg1 ineg2 iin",
        "* The top four bits pick a segment of eight codes and the low three bits step within it. Each segment",
        "* has its own binary cells with an LSB that grows with the current. Every segment k has a line node",
        "* m<k> that is on the core from segment k upward and on vdd below it, and each bit cell of segment k",
        "* goes to m<k> while its bit is high and to m<k+1> while it is low. Past segment k both nodes are on",
        "* the core, so a cell that carried current keeps carrying it when the code crosses a boundary, and only",
        "* the step cell of the new segment, tied to its own line node, is added. Cells that are off are dumped",
        "* to vdd, so nodes n and nq never move with the code.",
        "",
        "* reference",
        "* A unit cell is 1u/20u and carries iref/76, 33 nA at 2.5 uA. The stacked diode at iref biases every",
        "* cell cascode, because even at long L the unit cells change their current by about 30 %/V.",
        "XMR n n vss vss sg13_lv_nmos w=76u l=20u ng=76 ad=7.6p as=7.6p pd=91.2u ps=91.2u ; 76 unit cells",
        "XMRC iref iref n vss sg13_lv_nmos w=76u l=0.5u ng=19 ad=8p as=8p pd=84u ps=84u ; cascode unit 1u/0.5u per cell",
        "",
        "* fine reference",
        "* Every switched cell is a sixteenth cell, 0.5u/10u at a sixteenth of the unit current, so the",
        "* steps need no ratio between the two references.",
        "XFA fa n vss vss sg13_lv_nmos w=16u l=20u ng=16 ad=1.6p as=1.6p pd=19.2u ps=19.2u ; 16 unit cells, 0.53 uA",
        "XFAC fq iref fa vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=1.6p as=1.6p pd=19.2u ps=19.2u ; cascode units",
        "XFP fs fq vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.4p as=0.4p pd=4.8u ps=4.8u ; two mirror units of the output kind",
        "XFPC fq vcp fs vdd sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.2p as=0.2p pd=2.4u ps=2.4u ; cascode units",
        "XFO fo fq vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.4p as=0.4p pd=4.8u ps=4.8u ; matches XFP",
        "XFOC qd vcp fo vdd sg13_lv_pmos w=2u l=0.5u ng=2 ad=0.2p as=0.2p pd=2.4u ps=2.4u ; cascode units",
        "XQ nq nq vss vss sg13_lv_nmos w=128u l=10u ng=256 ad=12.8p as=12.8p pd=154u ps=154u ; 256 sixteenth cells",
        "XQC qd qd nq vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=6.4p as=6.4p pd=76.8u ps=76.8u ; cascode, 0.25u/0.5u per sixteenth cell",
        "",
        "* cascode bias",
        "XRS vdd a5 vss rhigh w=0.5u l=74u b=0 ; about 0.2 V at 1 uA across the PMOS mirror devices",
        "XMB db n vss vss sg13_lv_nmos w=30u l=20u ng=30 ad=3p as=3p pd=36u ps=36u ; 30 unit cells, 1 uA",
        "XMBC vcp iref db vss sg13_lv_nmos w=30u l=0.5u ng=7 ad=3.429p as=3.429p pd=35.89u ps=35.89u ; cascode units",
        "XMV vcp vcp a5 vdd sg13_lv_pmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; replica of one cascode unit at the same density",
        "",
        "* bit inverters, true and inverted drive",
    ]
    for pin in ["b0", "b1", "b2", "b3", "b4", "b5", "b6", "half"]:
        out += [
            f"XN{pin}N {pin}n {pin} vss vss {NMOS_MIN} ; minimum, no static current",
            f"XN{pin}P {pin}n {pin} vdd vdd {PMOS_MIN} ; minimum",
            f"XT{pin}N {pin}t {pin}n vss vss {NMOS_MIN} ; minimum",
            f"XT{pin}P {pin}t {pin}n vdd vdd {PMOS_MIN} ; minimum",
        ]
    out += [""] + DECODER.rstrip("\n").split("\n") + decoder_inverters() + [""] + odd_decoder()
    out += [""] + segment_lines()
    out += ["", "* base, always steered to the core"]
    out += [
        f"XUB ub n vss vss sg13_lv_nmos w={units}u l=20u ng={units} ad={number(0.1 * units)}p as={number(0.1 * units)}p "
        f"pd={number(1.2 * units)}u ps={number(1.2 * units)}u ; {units} unit cells",
        f"XCB xb iref ub vss sg13_lv_nmos {cascode(units)} ; cascode units",
    ]
    if rest:
        out += fine("B", "xb", rest)
    out += ["XSB g vdd xb vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; always on, keeps the cell drains alike",
            "", "* segment steps, on their own line node"]
    for k in range(1, 16):
        out += fine(f"E{k}", f"m{k}", STEPS[k])
    for k in range(16):
        out += [""] + segment_bits(k)
    out += ["", "* half-LSB cells, each for two segments"]
    for m in range(8):
        out += half_cell(m)
    out += [""] + TAIL.format(core_unit=f"{core_unit:.2f}").rstrip("\n").split("\n")
    return "\n".join(out) + "\n"


DECODER = """* decoder of b4 to b6, u<m> is high from code 16m upward
XD1P1 d1a b4t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XD1P2 d1b b5t d1a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XD1P3 u1n b6t d1b vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XD1N1 u1n b4t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD1N2 u1n b5t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD1N3 u1n b6t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD2P1 d2a b5t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XD2P2 u2n b6t d2a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XD2N1 u2n b5t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD2N2 u2n b6t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD3P1 d3a b6t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD3P2 u3n b5t d3a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD3P3 u3n b4t d3a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD3N1 u3n b6t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD3N2 u3n b5t d3b vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
XD3N3 d3b b4t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
XD5P1 u5n b6t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD5P2 d5a b5t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XD5P3 u5n b4t d5a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pull-up
XD5N1 u5n b6t d5b vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
XD5N2 d5b b5t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD5N3 d5b b4t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
XD6P1 u6n b6t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD6P2 u6n b5t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD6N1 u6n b6t d6a vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
XD6N2 d6a b5t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
XD7P1 u7n b6t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD7P2 u7n b5t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD7P3 u7n b4t vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
XD7N1 u7n b6t d7a vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
XD7N2 d7a b5t d7b vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
XD7N3 d7b b4t vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; series pull-down
"""

TAIL = """* core mirror input, 6 units of {core_unit} uA at code 64
XMI gi g vdd vdd sg13_lv_pmos w=12u l=1u ng=6 ad=1.2p as=1.2p pd=14.4u ps=14.4u ; mirror unit 2u/1u
XMIC g vcp gi vdd sg13_lv_pmos w=6u l=0.5u ng=6 ad=0.6p as=0.6p pd=7.2u ps=7.2u ; cascode unit 1u/0.5u
* gate filter
* The output gates follow g through a low-pass of about 80 ns, so a code step ramps the currents.
XRF g gf vss rppd w=0.5u l=77u b=0 ; about 40 kOhm
XCF gf vdd cap_cmim w=20u l=20u ; 0.6 pF to vdd, adds to about 1.5 pF of gates

* outputs
* Every output copies the one core through matched PMOS units, so all follow the code with the same
* steps and differ only by mirror mismatch.
XMO1 o1 gf vdd vdd sg13_lv_pmos w=80u l=1u ng=40 ad=8p as=8p pd=96u ps=96u ; 40 mirror units, 27 uA
XMC1 itail1 vcp o1 vdd sg13_lv_pmos w=40u l=0.5u ng=40 ad=4p as=4p pd=48u ps=48u ; 40 cascode units
XMO2 o2 gf vdd vdd sg13_lv_pmos w=80u l=1u ng=40 ad=8p as=8p pd=96u ps=96u ; 40 mirror units, 27 uA
XMC2 itail2 vcp o2 vdd sg13_lv_pmos w=40u l=0.5u ng=40 ad=4p as=4p pd=48u ps=48u ; 40 cascode units
XMO3 o3 gf vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=0.8p as=0.8p pd=9.6u ps=9.6u ; 4 mirror units, 2.7 uA
XMC3 ineg1 vcp o3 vdd sg13_lv_pmos w=4u l=0.5u ng=4 ad=0.4p as=0.4p pd=4.8u ps=4.8u ; 4 cascode units
XMO4 o4 gf vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=0.8p as=0.8p pd=9.6u ps=9.6u ; 4 mirror units, 2.7 uA
XMC4 ineg2 vcp o4 vdd sg13_lv_pmos w=4u l=0.5u ng=4 ad=0.4p as=0.4p pd=4.8u ps=4.8u ; 4 cascode units
XMO5 o5 gf vdd vdd sg13_lv_pmos w=18u l=1u ng=9 ad=1.8p as=1.8p pd=21.6u ps=21.6u ; 9 mirror units, 6 uA
XMC5 iin vcp o5 vdd sg13_lv_pmos w=9u l=0.5u ng=9 ad=0.9p as=0.9p pd=10.8u ps=10.8u ; 9 cascode units

* wire
C1 g vss 30f
C2 gf vss 10f
C3 vcp vss 10f
C4 iref vss 10f
C5 n vss 10f
C6 nq vss 30f
C7 qd vss 30f
.ends dac
"""

if __name__ == "__main__":
    Path(__file__).with_name("dac.sp").write_text(netlist())
