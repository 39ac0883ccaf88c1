import pytest

from sacpa import MeasurementError
from sacpa.netlist import check_cell, npn_instances


def copy_with(cases, tmp_path, old, new):
    text = (cases / "cell_good.spice").read_text()
    assert text.count(old) == 1
    path = tmp_path / "cell.spice"
    path.write_text(text.replace(old, new))
    return path


def test_good_cell_passes(cases):
    assert npn_instances(cases / "cell_good.spice") == [
        {"name": "XQ1", "nx": 10, "m": None},
        {"name": "XQ2", "nx": 10, "m": None},
    ]
    assert check_cell(cases / "cell_good.spice") == []


@pytest.mark.parametrize(
    "old, new, fault",
    [
        ("XQ2 C B2 VSS VSS npn13G2 Nx=10", "XQ2 C B2 VSS VSS npn13G2 Nx=20", "XQ2: Nx=20"),
        ("XQ1 C B1 VSS VSS npn13G2 Nx=10", "XQ1 C B1 VSS VSS npn13G2 Nx=10 m=2", "XQ1: m=2"),
        ("XQ2 C B2 VSS VSS npn13G2 Nx=10\n", "", "1 npn13G2 instance"),
        ("XQ1 C B1 VSS VSS npn13G2 Nx=10", "XQ1 C B1 VSS VSS npn13G2 Nx=0", "XQ1: Nx=0"),
    ],
    ids=["Nx=20", "m=2", "single instance", "Nx=0"],
)
def test_faulty_copies(cases, tmp_path, old, new, fault):
    faults = check_cell(copy_with(cases, tmp_path, old, new))
    assert len(faults) == 1 and faults[0].startswith(fault)


def test_netlist_forms(tmp_path):
    path = tmp_path / "forms.spice"
    path.write_text(
        "* XQ9 C B VSS VSS npn13G2 Nx=20\n"
        "xq1 c b e vss NPN13G2\n"
        "XQ2 c b e vss npn13G2\n"
        "+ Nx = 4 M=1\n"
        "XQ3 c b e vss t npn13G2_5t Nx=10 $ thermal node out\n"
        "XQ4 c b e vss npn13G2v Nx=20\n"
        "XR1 a b sub! rppd w=0.5e-6 l=2e-6 m=3 b=0\n"
    )
    assert npn_instances(path) == [
        {"name": "xq1", "nx": 1, "m": None},
        {"name": "XQ2", "nx": 4, "m": 1},
        {"name": "XQ3", "nx": 10, "m": None},
    ]
    assert check_cell(path) == ["XQ2: m=1, copies made with m share one mismatch draw"]


def test_unreadable_netlists_fail(tmp_path):
    with pytest.raises(MeasurementError):
        npn_instances(tmp_path / "absent.spice")
    path = tmp_path / "empty.spice"
    path.write_text("\n")
    with pytest.raises(MeasurementError):
        check_cell(path)
    path.write_text("XQ1 c b e vss npn13G2 Nx={nx}\n")
    with pytest.raises(MeasurementError):
        check_cell(path)
