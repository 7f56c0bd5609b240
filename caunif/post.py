"""Figures that a deck leaves in its run folder as data, printed as name = number."""
import os
import sys
from pathlib import Path

import numpy as np

from caunif import measure

IM3_TONES = (39.5e6, 40.5e6)
IM3_WINDOW = 2e-6


def load(name, columns):
    path = Path(os.environ["SIGNOFF_DIR"]) / name
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != columns:
        raise ValueError(f"{path} does not hold {columns} columns")
    return data


def q_figures():
    data = load("q.txt", 4)
    codes = data[:, 3].astype(int)
    expected = np.arange(128)
    if not np.array_equal(np.unique(codes), expected):
        raise ValueError("q.txt does not hold every code from 0 to 127")
    values = []
    for code in expected:
        rows = data[codes == code]
        values.append(measure.q_factor(rows[:, 0], rows[:, 1] + 1j * rows[:, 2]))
    for code, q in zip(expected, values):
        print(f"q = {q:.2f}")
    print(f"q_min = {min(values):.2f}")
    print(f"q_max = {max(values):.2f}")


def im3_figures():
    data = load("im3.txt", 2)
    print(f"im3_dbc = {measure.im3_dbc(data[:, 0], data[:, 1], *IM3_TONES, IM3_WINDOW):.2f}")


FIGURES = {"q": q_figures, "im3": im3_figures}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in FIGURES:
        sys.exit(f"usage: python3 -m caunif.post {{{','.join(FIGURES)}}}")
    try:
        FIGURES[sys.argv[1]]()
    except (OSError, ValueError) as error:
        sys.exit(f"post failed: {error}")
