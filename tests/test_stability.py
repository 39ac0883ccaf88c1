import numpy as np
import pytest
import skrf

from sacpa import MeasurementError
from sacpa.stability import read_touchstone, rollett, s_db, stability


def network(f, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50)


def test_k_by_hand(cases):
    amp = read_touchstone(cases / "amp.s2p")
    k, delta = rollett(amp.s)
    assert k == pytest.approx(np.full(3, 1.9))
    assert delta == pytest.approx(np.full(3, -0.2 + 0.1j))
    result = stability(amp)
    assert result["k_min"] == pytest.approx(1.9)
    assert result["delta_max"] == pytest.approx(np.sqrt(0.05))


def test_swapped_ports_change_s21(cases):
    amp = read_touchstone(cases / "amp.s2p")
    forward = s_db(amp, 2, 1, 60e9)
    reverse = s_db(amp.flipped(), 2, 1, 60e9)
    assert forward == pytest.approx(12.041, abs=1e-3)
    assert reverse == pytest.approx(-26.021, abs=1e-3)
    assert s_db(amp.flipped(), 1, 1, 60e9) == pytest.approx(s_db(amp, 2, 2, 60e9))


@pytest.mark.parametrize("dip_at_end", [True, False])
def test_worst_point_at_either_end(dip_at_end):
    f = np.linspace(1e9, 120e9, 120)
    s = np.zeros((f.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 1], s[:, 1, 0] = 0.3, -0.4j, 3.0
    s[:, 0, 1] = np.linspace(0.02, 0.2, f.size)
    if not dip_at_end:
        s = s[::-1]
    k, delta = rollett(s)
    result = stability(network(f, s))

    worst = f[-1] if dip_at_end else f[0]
    assert result["f_k_min"] == worst and result["f_delta_max"] == worst
    assert result["k_min"] == pytest.approx(k.min()) and k.min() < 1 < k.max()
    assert result["delta_max"] == pytest.approx(abs(delta).max())


def test_band_limits():
    f = np.array([0.5e9, 1e9, 60e9, 120e9, 150e9])
    s = np.zeros((5, 2, 2), dtype=complex)
    s[:, 1, 0] = 3.0
    s[:, 0, 1] = [0.9, 0.02, 0.03, 0.04, 0.9]
    result = stability(network(f, s))
    assert result["f_k_min"] == 120e9
    with pytest.raises(MeasurementError):
        stability(network(f, s), f_min=200e9, f_max=300e9)


def test_s_db_interpolates_complex():
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 1, 0] = [1.0, 1.0j]
    s[:, 0, 1] = 0.1
    pair = network([10e9, 20e9], s)
    assert s_db(pair, 2, 1, 15e9) == pytest.approx(-3.0103, abs=1e-4)
    assert s_db(pair, 2, 1, 20e9) == pytest.approx(0.0, abs=1e-12)
    for bad in ((2, 1, 25e9), (2, 1, 5e9), (0, 1, 15e9), (3, 1, 15e9)):
        with pytest.raises(MeasurementError):
            s_db(pair, *bad)


def test_garbled_and_missing_fail(cases, tmp_path):
    with pytest.raises(MeasurementError):
        read_touchstone(cases / "garbled.s2p")
    with pytest.raises(MeasurementError):
        read_touchstone(tmp_path / "absent.s2p")


@pytest.mark.parametrize(
    "edit",
    [
        lambda text: text.replace("4.0 ", "4.O ", 1),
        lambda text: text.replace("0.05  ", "nan   ", 1),
        lambda text: text.replace("0.05  ", "inf   ", 1),
        lambda text: text.split("60e9")[0],
        lambda text: text.replace("# Hz S RI R 50", ""),
        lambda text: text.replace("70e9", "55e9"),
        lambda text: text + "80e9  0.0 0.5 4.0\n",
        lambda text: "",
    ],
    ids=[
        "letter O", "nan", "inf", "one frequency", "no option line", "out of order", "short row",
        "empty",
    ],
)
def test_damaged_touchstone_fails(cases, tmp_path, edit):
    path = tmp_path / "damaged.s2p"
    path.write_text(edit((cases / "amp.s2p").read_text()))
    with pytest.raises(MeasurementError):
        read_touchstone(path)


def test_one_port_fails(tmp_path):
    path = tmp_path / "load.s1p"
    path.write_text("# Hz S RI R 50\n50e9 0.1 0.0\n60e9 0.1 0.0\n")
    with pytest.raises(MeasurementError, match="1 ports"):
        read_touchstone(path)
