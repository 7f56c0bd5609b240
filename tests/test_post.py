import numpy as np
import pytest

from caunif import post


def resonator_rows(code, q, f0=40e6):
    freqs = np.linspace(20e6, 75e6, 56)
    s = 2j * np.pi * freqs
    w0 = 2 * np.pi * f0
    z = s / (s**2 + s * w0 / q + w0**2)
    return np.column_stack([freqs, z.real, z.imag, np.full_like(freqs, code)])


def write_q(folder, codes, q_of_code):
    rows = np.vstack([resonator_rows(code, q_of_code(code)) for code in codes])
    np.savetxt(folder / "q.txt", rows)


def test_q_figures_print_every_code(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_q(tmp_path, range(128), lambda code: 40 + code / 10)
    post.q_figures()
    lines = capsys.readouterr().out.splitlines()
    values = [float(line.split("=")[1]) for line in lines if line.startswith("q =")]
    assert len(values) == 128
    assert values[0] == pytest.approx(40, rel=0.01)
    assert values[127] == pytest.approx(52.7, rel=0.01)
    q_min = [float(line.split("=")[1]) for line in lines if line.startswith("q_min =")]
    assert q_min == [pytest.approx(40, rel=0.01)]


def test_q_figures_need_every_code(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_q(tmp_path, range(127), lambda code: 45)
    with pytest.raises(ValueError):
        post.q_figures()


def test_q_figures_refuse_a_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "q.txt").write_text("2.2e7 1.0\n2.3e7 nonsense\n")
    with pytest.raises(ValueError):
        post.q_figures()


def test_im3_figure_from_a_known_signal(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    times = np.arange(0, 4.5e-6, 0.1e-9)
    w = 2 * np.pi * times
    signal = np.sin(w * 39.5e6) + np.sin(w * 40.5e6) + 0.01 * np.sin(w * 41.5e6)
    np.savetxt(tmp_path / "im3.txt", np.column_stack([times, signal]))
    post.im3_figures()
    assert capsys.readouterr().out.strip() == "im3_dbc = -40.00"


def test_im3_figure_needs_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        post.im3_figures()
