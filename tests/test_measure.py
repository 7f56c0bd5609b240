import math

import numpy as np
import pytest

from caunif import measure


def filter_response(freqs, zero=36e6, pole=40e6, q=45, zero_q=1e4):
    """Gm Z(s) of the specification; a high zero_q puts the least gain on the zero."""
    s = 2j * np.pi * np.asarray(freqs)
    w_zero, w_pole = 2 * np.pi * zero, 2 * np.pi * pole
    return (s**2 + s * w_zero / zero_q + w_zero**2) / (s * (s**2 + s * w_pole / q + w_pole**2))


def test_least_gain_finds_the_zero():
    freqs = np.linspace(30e6, 46e6, 161)
    notch = measure.least_gain_hz(freqs, filter_response(freqs, zero=36.2e6))
    assert notch == pytest.approx(36.2e6, rel=2e-4)


def test_least_gain_refuses_a_notch_outside_the_sweep():
    freqs = np.linspace(37e6, 46e6, 91)
    with pytest.raises(ValueError):
        measure.least_gain_hz(freqs, filter_response(freqs))


def test_image_rejection_of_a_known_ratio():
    freqs = np.array([35e6, 36e6, 40e6, 41e6])
    gains = np.array([0.5, 0.01, 0.316, 0.2])
    assert measure.image_rejection_db(freqs, gains) == pytest.approx(20 * math.log10(31.6), abs=1e-6)


def test_image_rejection_sign_follows_the_order_of_the_gains():
    freqs = np.array([35e6, 36e6, 40e6, 41e6])
    assert measure.image_rejection_db(freqs, [1, 2, 1, 1]) == pytest.approx(-6.0206, abs=1e-3)
    assert measure.image_rejection_db(freqs, [1, 1, 2, 1]) == pytest.approx(6.0206, abs=1e-3)


def test_notch_error_sign():
    assert measure.notch_error_pct(36.18e6) == pytest.approx(0.5)
    assert measure.notch_error_pct(35.82e6) == pytest.approx(-0.5)


@pytest.mark.parametrize("bad", [[1.0, 2.0], [1.0, float("nan"), 3.0], "abc"])
def test_garbled_sweeps_fail(bad):
    with pytest.raises((ValueError, TypeError)):
        measure.least_gain_hz([1.0, 2.0, 3.0], bad)


def probe_runs(gain, z_in, z_out):
    """Both Tian runs of a loop: an amplifier of gain -A behind z_out, loaded by z_in at node x."""
    runs = []
    for v_inject, i_inject in ((1, 0), (0, 1)):
        # unknowns v_x, v_y, i (through the probe from x to y)
        a = np.array([[1, -1, 0], [1 / z_in, 0, 1], [-gain / z_out, -1 / z_out, 1]], dtype=complex)
        b = np.array([v_inject, i_inject, 0], dtype=complex)
        v_x, _, current = np.linalg.solve(a, b)
        runs += [v_x, current]
    return runs


def test_tian_probe_returns_the_loop_gain():
    gain, z_in, z_out = 20 * np.exp(-1j * 0.7), 5e3 - 2e3j, 800 + 100j
    loop = measure.tian_loop_gain(*probe_runs(gain, z_in, z_out))
    assert loop == pytest.approx(gain * z_in / (z_in + z_out), rel=1e-9)


def single_pole_loop(freqs, dc_gain, poles):
    s = 1j * np.asarray(freqs)
    loop = dc_gain + 0j
    for pole in poles:
        loop = loop / (1 + s / pole)
    return loop


def test_phase_margin_of_two_poles():
    freqs = np.logspace(3, 10, 2001)
    loop = single_pole_loop(freqs, 100, [1e4, 1e7])
    crossing = freqs[np.argmin(abs(abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e4) + math.atan(crossing / 1e7))
    assert measure.phase_margin_deg(freqs, loop) == pytest.approx(expected, abs=0.5)


def test_phase_margin_worsens_with_a_lower_second_pole():
    freqs = np.logspace(3, 10, 2001)
    wide = measure.phase_margin_deg(freqs, single_pole_loop(freqs, 100, [1e4, 1e7]))
    narrow = measure.phase_margin_deg(freqs, single_pole_loop(freqs, 100, [1e4, 1e6]))
    assert narrow < wide - 20


def test_phase_margin_refuses_positive_feedback():
    freqs = np.logspace(3, 10, 201)
    with pytest.raises(ValueError):
        measure.phase_margin_deg(freqs, -single_pole_loop(freqs, 100, [1e4, 1e7]))


def test_phase_margin_needs_a_crossing():
    freqs = np.logspace(3, 5, 50)
    with pytest.raises(ValueError):
        measure.phase_margin_deg(freqs, single_pole_loop(freqs, 100, [1e9]))
    with pytest.raises(ValueError):
        measure.phase_margin_deg(freqs, single_pole_loop(freqs, 0.5, [1e4]))


def resonator(freqs, f0, q):
    s = 2j * np.pi * np.asarray(freqs)
    w0 = 2 * np.pi * f0
    return s / (s**2 + s * w0 / q + w0**2)


def test_q_of_a_known_resonator():
    freqs = np.linspace(30e6, 50e6, 4001)
    assert measure.q_factor(freqs, resonator(freqs, 40e6, 45)) == pytest.approx(45, rel=0.01)
    assert measure.q_factor(freqs, resonator(freqs, 40e6, 90)) == pytest.approx(90, rel=0.01)


def test_q_is_negative_for_right_half_plane_poles():
    freqs = np.linspace(30e6, 50e6, 4001)
    assert measure.q_factor(freqs, resonator(freqs, 40e6, -50)) == pytest.approx(-50, rel=0.01)


def test_q_from_a_coarse_sweep():
    freqs = np.linspace(20e6, 75e6, 56)
    assert measure.q_factor(freqs, resonator(freqs, 37.3e6, 45)) == pytest.approx(45, rel=0.01)
    assert measure.q_factor(freqs, resonator(freqs, 40.6e6, 20)) == pytest.approx(20, rel=0.01)


def test_q_of_a_loss_that_grows_with_frequency():
    freqs = np.linspace(20e6, 75e6, 56)
    w0 = 2 * np.pi * 40e6
    s = 2j * np.pi * freqs
    admittance = s + w0 / 45 * (freqs / 40e6) ** 2 + w0**2 / s
    assert measure.q_factor(freqs, 1 / admittance) == pytest.approx(45, rel=0.01)


def test_q_needs_its_resonance_in_the_sweep():
    freqs = np.linspace(41e6, 42e6, 21)
    with pytest.raises(ValueError):
        measure.q_factor(freqs, resonator(freqs, 40e6, 20))


def two_tones(im3_low, im3_high, step=0.05e-9):
    times = np.arange(0, 4e-6, step)
    w = 2 * np.pi * times
    signal = 0.1 * np.sin(w * 39.5e6) + 0.1 * np.sin(w * 40.5e6 + 0.3)
    signal += im3_low * np.sin(w * 38.5e6 + 1.0) + im3_high * np.sin(w * 41.5e6 - 0.4)
    return times, signal


def test_im3_of_a_known_product():
    times, signal = two_tones(1e-3, 1e-4)
    assert measure.im3_dbc(times, signal, 39.5e6, 40.5e6, 2e-6) == pytest.approx(-40, abs=0.1)


def test_im3_takes_the_worse_side_in_either_order():
    times, signal = two_tones(1e-4, 1e-3)
    assert measure.im3_dbc(times, signal, 39.5e6, 40.5e6, 2e-6) == pytest.approx(-40, abs=0.1)
    times, signal = two_tones(2e-4, 1e-4)
    assert measure.im3_dbc(times, signal, 39.5e6, 40.5e6, 2e-6) == pytest.approx(-54, abs=0.1)


def test_im3_refuses_a_short_or_misfit_window():
    times, signal = two_tones(1e-3, 1e-3)
    with pytest.raises(ValueError):
        measure.im3_dbc(times, signal, 39.5e6, 40.5e6, 5e-6)
    with pytest.raises(ValueError):
        measure.im3_dbc(times, signal, 39.5e6, 40.5e6, 1.3e-6)
