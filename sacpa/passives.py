"""Figures of the lumped passives (combiner, splitter, input match) from the passives bench."""

import math
from pathlib import Path

import numpy as np
import skrf

from sacpa import MeasurementError, waves

F0 = 60e9
Z0 = 50.0

COMBINER_FILE = "passives_combiner.dat"
SPLITTER_FILE = "passives_splitter.dat"
MATCH_FILE = "passives_match.dat"


def read_wrdata(path):
    """The frequency and the complex vectors of an AC run that wrdata wrote."""
    record = waves.read_wrdata(path)
    frequency = record.pop("frequency", None)
    if frequency is None or not record:
        raise MeasurementError(f"{path}: not an AC run with vectors")
    if not all(np.iscomplexobj(values) for values in record.values()):
        raise MeasurementError(f"{path}: columns are not real and imaginary pairs")
    return np.real(frequency), record


def at_frequency(frequency, values, f):
    """Value at frequency f, which must be one of the swept points."""
    index = int(np.argmin(np.abs(frequency - f)))
    if abs(frequency[index] - f) > 1e-6 * f:
        raise MeasurementError(f"no point at {f / 1e9:g} GHz")
    return values[index]


def vector(vectors, name):
    if name not in vectors:
        raise MeasurementError(f"vector {name} missing")
    return vectors[name]


# single-port figures

def itr(z, r0=Z0):
    """Impedance transformation ratio, r0 over the real part at the primary."""
    return r0 / np.real(z)


def r_cell(z):
    """Load at the collector once a shunt capacitance cancels Im(Z)."""
    return np.abs(z) ** 2 / np.real(z)


def c_tune(z, f=F0):
    """Shunt capacitance that cancels Im(Z) at f, in farad."""
    return np.imag(z) / (2 * math.pi * f * np.abs(z) ** 2)


def tuned_magnitude(z, f, c):
    """|Z| with capacitance c across it, at frequency f."""
    return np.abs(1 / (1 / z + 2j * math.pi * f * c))


def power(v, i):
    """Real power into a node for peak phasors v and i."""
    return 0.5 * np.real(v * np.conj(i))


def loss_db(power_out, power_in):
    if power_in <= 0 or power_out <= 0:
        raise MeasurementError(f"power in {power_in:g} W and out {power_out:g} W must both be positive")
    return -10 * math.log10(power_out / power_in)


# combiner design model

def combiner_model(lpri, lsec, kpp=0.56, k=0.75, q=15.0, f=F0, f_q=F0, load=Z0):
    """Active impedance at a primary and power efficiency, all four primaries in phase.

    One branch is solved as a 3x3 impedance matrix (primary, secondary, primary). In the
    in-phase mode each branch sees twice the load.
    """
    omega = 2 * math.pi * f
    inductance = np.array([
        [lpri, k * math.sqrt(lpri * lsec), kpp * lpri],
        [k * math.sqrt(lpri * lsec), lsec, k * math.sqrt(lpri * lsec)],
        [kpp * lpri, k * math.sqrt(lpri * lsec), lpri],
    ])
    resistance = np.diag([lpri, lsec, lpri]) * 2 * math.pi * f_q / q
    z = resistance + 1j * omega * inductance
    z[1, 1] += 2 * load

    # unit current into both primaries, none driven into the secondary
    secondary = -(z[1, 0] + z[1, 2]) / z[1, 1]
    currents = np.array([1.0, secondary, 1.0])
    z_primary = (z @ currents)[0]
    power_in = np.real(z_primary)
    power_out = 0.5 * abs(secondary) ** 2 * 2 * load
    return z_primary, power_out / power_in


# bench figures

def numbered(vectors, pattern):
    """The cell numbers n for which `pattern` with n is a vector: 1 to 4, or 1 to 8 in the
    eight-way macro."""
    count = 0
    while pattern.format(n=count + 1) in vectors:
        count += 1
    if count not in (4, 8):
        raise MeasurementError(f"vectors {pattern.format(n=1)} to {pattern.format(n=count)} are not four or eight cells")
    return range(1, count + 1)


def combiner_figures(frequency, vectors, node="c", out="out"):
    """Figures of the primaries v(c1), v(c2) ... driven through sources vc1, vc2 ... into a load
    through vout, or of nodes and a load named otherwise."""
    cells = numbered(vectors, f"v({node}{{n}})")
    voltage = {n: vector(vectors, f"v({node}{n})") for n in cells}
    current = {n: vector(vectors, f"i(v{node}{n})") for n in cells}
    z = {n: voltage[n] / current[n] for n in cells}
    z0 = np.array([at_frequency(frequency, z[n], F0) for n in cells])

    # The cell with the highest r_cell runs out of swing first, so its figures are printed.
    worst = int(np.argmax(r_cell(z0))) + 1
    z_worst = at_frequency(frequency, z[worst], F0)
    capacitance = c_tune(z_worst)

    power_in = sum(power(at_frequency(frequency, voltage[n], F0), at_frequency(frequency, current[n], F0))
                   for n in cells)
    power_out = power(at_frequency(frequency, vector(vectors, f"v({out})"), F0),
                      at_frequency(frequency, vector(vectors, f"i(v{out})"), F0))

    return {
        "itr": itr(z_worst),
        "r_cell": r_cell(z_worst),
        "c_tune": capacitance * 1e15,
        "z2_cell": tuned_magnitude(at_frequency(frequency, z[worst], 2 * F0), 2 * F0, capacitance),
        "z3_cell": tuned_magnitude(at_frequency(frequency, z[worst], 3 * F0), 3 * F0, capacitance),
        "combiner_loss_db": loss_db(power_out, power_in),
    }


def splitter_figures(frequency, vectors):
    """Loss of the splitter, or of the eight-way macro's two (drivers a and b), and the first
    driver's load."""
    def pick(name):
        return at_frequency(frequency, vector(vectors, name), F0)

    drivers = [""] if "v(split)" in vectors else ["a", "b"]
    v_split, i_split = pick(f"v(split{drivers[0]})"), pick(f"i(vdrv{drivers[0]})")
    z_drv = v_split / i_split
    y_total = pick(f"i(vsrc{drivers[0]})") / pick(f"v(drv{drivers[0]})")

    power_in = sum(power(pick(f"v(split{name})"), pick(f"i(vdrv{name})")) for name in drivers)
    power_out = sum(power(pick(f"v(b{n})"), pick(f"i(vb{n})")) for n in numbered(vectors, "v(b{n})"))

    return {
        "splitter_loss_db": loss_db(power_out, power_in),
        "z_drv_re": z_drv.real,
        "z_drv_im": z_drv.imag,
        "r_drv": r_cell(z_drv),
        "c_drv_tune": c_tune(z_drv) * 1e15,
        "c_drv_add": -y_total.imag / (2 * math.pi * F0) * 1e15,
    }


def match_figures(frequency, vectors):
    v = at_frequency(frequency, vector(vectors, "v(rfin)"), F0)
    i = at_frequency(frequency, vector(vectors, "i(vrfin)"), F0)
    if i == 0:
        raise MeasurementError("no current into the match")
    s11 = skrf.network.z2s(np.array([[[v / i]]]), z0=Z0)[0, 0, 0]
    return {"match_s11_db": 20 * math.log10(max(abs(s11), 1e-12))}


# bank A of the eight-way combiner driven alone, bank B's collectors off at the low and the high
# estimate of their capacitance
BANK_FILES = {"low": ("passives_bank_low.dat", "a", "outlow"), "high": ("passives_bank_high.dat", "h", "outhigh")}


def figures(directory=".", bank_off=False):
    """Every figure of the passives bench, from the wrdata files in directory, and with
    bank_off the eight-way bank A's load and loss with bank B off."""
    directory = Path(directory)
    result = {}
    result.update(combiner_figures(*read_wrdata(directory / COMBINER_FILE)))
    result.update(splitter_figures(*read_wrdata(directory / SPLITTER_FILE)))
    result.update(match_figures(*read_wrdata(directory / MATCH_FILE)))
    if bank_off:
        for name, (path, node, out) in BANK_FILES.items():
            bank = combiner_figures(*read_wrdata(directory / path), node, out)
            result[f"bank_off_{name}_r_cell"] = bank["r_cell"]
            result[f"bank_off_{name}_itr"] = bank["itr"]
            result[f"bank_off_{name}_loss_db"] = bank["combiner_loss_db"]
    return result
