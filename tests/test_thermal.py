"""npn13G2 thermal nodes: finding the devices in a netlist, and the settled rise of a short run."""

import numpy as np
import pytest

from sacpa import MeasurementError
from sacpa.thermal import deck_npns, initial_conditions, npn_instances, settled_rise, time_constant, top_instances

NETLIST = """\
* two levels of subcircuits, an instance on continuation lines, comments and kit devices
.subckt leaf c b e
Xq c b e e
+ npn13G2
+ Nx=10 ; the power device
R1 b e 10k
.ends leaf
.subckt middle a b vss
X1 a b vss leaf
* X9 a b vss npn13g2 nx=4
X2 a b vss npn13g2 nx=1
Xballast a b vss rppd w=1u l=1u b=0
.ends
.subckt top a b vss
Xcore a b vss middle
XQ3 a b vss vss npn13G2
.ends
"""

DECK = NETLIST + """\
XDUT in out 0 top
XPAD out 0 0 leaf
XFEED in out 0 rppd w=2u l=1u b=0
"""


def test_npn_instances_through_nested_subcircuits():
    assert npn_instances(NETLIST, "XDUT", "top") == [
        ("xdut.xcore.x1.xq", 10),
        ("xdut.xcore.x2", 1),
        ("xdut.xq3", 1),
    ]


def test_npn_instances_fails_on_a_missing_subcircuit():
    with pytest.raises(MeasurementError, match="absent"):
        npn_instances(NETLIST, "xdut", "absent")
    with pytest.raises(MeasurementError, match="no npn13g2"):
        npn_instances(".subckt bare a b\nR1 a b 1\n.ends\n", "xdut", "bare")


def test_deck_npns_takes_the_subcircuit_from_the_deck():
    assert top_instances(DECK) == {"xdut": "top", "xpad": "leaf", "xfeed": "rppd"}
    assert deck_npns(DECK, ("XDUT", "XPAD")) == [
        ("xdut.xcore.x1.xq", 10),
        ("xdut.xcore.x2", 1),
        ("xdut.xq3", 1),
        ("xpad.xq", 10),
    ]
    with pytest.raises(MeasurementError, match="XBIAS"):
        deck_npns(DECK, ("XDUT", "XBIAS"))


@pytest.mark.parametrize("start, final", [(5.0, 12.0), (20.0, 8.0)])
def test_settled_rise_of_an_exponential(start, final):
    # 3 ns of a node heading from `start` to `final` with the Nx = 10 time constant
    tau = time_constant(10)
    t = np.linspace(0, 3e-9, 3001)
    rise = final + (start - final) * np.exp(-t / tau)
    estimate = settled_rise(t, rise, tau)

    # The straight line over the last 1 ns overshoots by about 6 % of the whole gap. Twice the
    # time constant or a slope of the wrong sign would miss by 70 % or more of it.
    gap = abs(final - start)
    assert abs(estimate - final) < 0.1 * gap
    assert (estimate - rise[-1]) * (final - rise[-1]) > 0


def test_settled_rise_needs_the_span():
    t = np.linspace(0, 0.5e-9, 100)
    with pytest.raises(MeasurementError):
        settled_rise(t, np.ones_like(t), 5e-9)


def test_time_constant_of_nx_10():
    assert time_constant(10) == pytest.approx(5.5e-9, rel=0.02)
    assert time_constant(1) < time_constant(10)


def test_initial_conditions():
    assert initial_conditions(["xdut.x1", "xq"], [5.29403, 1.5]) == (
        ".ic v(xdut.x1.t)=5.29403\n.ic v(xq.t)=1.5\n"
    )
