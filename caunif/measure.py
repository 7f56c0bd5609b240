"""Figures taken from simulated sweeps."""
import math

import numpy as np

WANTED_HZ = 40e6
IMAGE_HZ = 36e6


def _sweep(freqs, values):
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values)
    if freqs.ndim != 1 or freqs.shape != values.shape:
        raise ValueError("frequencies and values must be equal-length vectors")
    if len(freqs) < 3:
        raise ValueError("a sweep needs three points or more")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(values))):
        raise ValueError("the sweep holds a value that is not a number")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("frequencies must rise")
    return freqs, values


def least_gain_hz(freqs, gains):
    """Frequency of least gain, refined by a parabola through the three lowest points in dB."""
    freqs, gains = _sweep(freqs, np.abs(gains))
    index = int(np.argmin(gains))
    if index in (0, len(gains) - 1):
        raise ValueError("the least gain lies at an end of the sweep")
    db = 20 * np.log10(np.maximum(gains[index - 1:index + 2], 1e-300))
    f = freqs[index - 1:index + 2]
    a, b, _ = np.polyfit(f - f[1], db, 2)
    if a <= 0:
        return float(f[1])
    return float(f[1] - b / (2 * a))


def gain_at(freqs, gains, frequency):
    """Magnitude at one frequency, interpolated in the sweep."""
    freqs, gains = _sweep(freqs, np.abs(gains))
    if not freqs[0] <= frequency <= freqs[-1]:
        raise ValueError(f"{frequency:g} Hz lies outside the sweep")
    return float(np.interp(frequency, freqs, gains))


def image_rejection_db(freqs, gains, wanted=WANTED_HZ, image=IMAGE_HZ):
    return 20 * math.log10(gain_at(freqs, gains, wanted) / gain_at(freqs, gains, image))


def notch_error_pct(notch_hz, image=IMAGE_HZ):
    return 100 * (notch_hz - image) / image


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the two runs of a Tian probe.

    The probe's voltage source has + on the loop's input side (node x) and - on the side that
    drives it; the current source pushes into x. Each run gives v(x) and the current through the
    voltage source from + to -: the first run injects 1 V, the second 1 A.
    """
    v1, i1, v2, i2 = (np.asarray(a, dtype=complex) for a in (v_voltage, i_voltage, v_current, i_current))
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin_deg(freqs, loop):
    """180 degrees plus the loop's phase where its magnitude first falls through one."""
    freqs, loop = _sweep(freqs, np.asarray(loop, dtype=complex))
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError("the loop gain is below one at the start of the sweep")
    if loop[0].real <= 0:
        raise ValueError("the loop is not negative feedback at the start of the sweep")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise ValueError("the loop gain never falls through one in the sweep")
    k = int(below[0])
    phase = np.unwrap(np.angle(loop))
    x = (0 - np.log(magnitude[k - 1])) / (np.log(magnitude[k]) - np.log(magnitude[k - 1]))
    crossing = phase[k - 1] + x * (phase[k] - phase[k - 1])
    return float(180 + np.degrees(crossing))


def q_factor(freqs, impedance):
    """Q of a parallel resonance from its impedance, as w0 (dB/dw) / 2G at the resonance.

    The admittance G + jB is taken from the impedance, the resonance is where B rises through
    zero, and G and the slope of B come from a parabola through the three points nearest it, so a
    sweep of 1 MHz steps is enough. A resonance whose poles lie in the right half plane shows a
    negative G there and gives a negative Q.
    """
    freqs, impedance = _sweep(freqs, np.asarray(impedance, dtype=complex))
    if np.any(impedance == 0):
        raise ValueError("the impedance is zero at a point of the sweep")
    admittance = 1 / impedance
    susceptance = admittance.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(rising) == 0:
        raise ValueError("the resonance lies outside the sweep")
    # the crossing nearest the largest impedance
    k = int(rising[np.argmin(np.abs(rising - np.argmax(np.abs(impedance))))])
    k = min(max(k, 1), len(freqs) - 2)
    window = slice(k - 1, k + 2)
    scale = freqs[k]
    x = freqs[window] / scale - 1
    slope_fit = np.polyfit(x, susceptance[window], 2)
    roots = [r.real for r in np.roots(slope_fit) if abs(r.imag) < 1e-12 and x[0] <= r.real <= x[2]]
    if len(roots) != 1:
        raise ValueError("the susceptance does not cross zero once near the resonance")
    resonance = roots[0]
    conductance = np.polyval(np.polyfit(x, admittance.real[window], 2), resonance)
    slope = np.polyval(np.polyder(slope_fit), resonance) / scale
    if conductance == 0:
        raise ValueError("the resonance has no loss")
    w0 = scale * (1 + resonance)
    return float(w0 * slope / (2 * conductance))


def tone_amplitudes(times, values, frequencies, window):
    """Amplitudes of the given tones over the last `window` seconds of a transient.

    The window must hold a whole number of periods of every tone, so a plain DFT on a
    uniform resampling needs no taper.
    """
    times, values = _sweep(times, values)
    if window <= 0 or times[-1] - times[0] < window:
        raise ValueError("the transient is shorter than the analysis window")
    points = 8192
    grid = times[-1] - window + window * np.arange(points) / points
    samples = np.interp(grid, times, values)
    amplitudes = []
    for frequency in frequencies:
        cycles = frequency * window
        if abs(cycles - round(cycles)) > 1e-6:
            raise ValueError(f"{frequency:g} Hz does not fit the window a whole number of times")
        phasor = np.exp(-2j * np.pi * frequency * (grid - grid[0]))
        amplitudes.append(float(2 * abs(np.mean(samples * phasor))))
    return amplitudes


def im3_dbc(times, values, low_tone, high_tone, window):
    """Worse third-order product against its neighbouring tone, in dBc."""
    low_product = 2 * low_tone - high_tone
    high_product = 2 * high_tone - low_tone
    a_low, a_high, p_low, p_high = tone_amplitudes(
        times, values, [low_tone, high_tone, low_product, high_product], window
    )
    return 20 * math.log10(max(p_low / a_low, p_high / a_high))
