"""make sweep8's records: which run folders a row reads, the worst of them, and a run with no
figure."""

import pytest

from conftest import bench_module
from sacpa import MeasurementError


@pytest.fixture()
def sweep8(tmp_path, monkeypatch):
    module = bench_module("sweep8", "scripts")
    monkeypatch.setattr(module, "RUNS", tmp_path)
    return module


def run_folder(root, job, bench, name, text):
    folder = root / job / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return folder


def test_worst_of_a_row_in_both_orders(sweep8):
    least = sweep8.Row("output", "pout8", "pout8", "pout_dbm", low=13, unit="dBm")
    most = sweep8.Row("crest", "crest8", "crest8", "vce_peak_v", high=1.6, unit="V")
    for values in ([13.4, 13.1], [13.1, 13.4]):
        assert min(values, key=least.margin) == 13.1
    for values in ([1.50, 1.55], [1.55, 1.50]):
        assert min(values, key=most.margin) == 1.55
    assert least.met(13.0) and not least.met(12.99)
    assert most.met(1.6) and not most.met(1.61)
    assert sweep8.Row("itr", "short", "passives8", "itr", low=4, high=5).target() == "4 to 5"


def test_nominal_leaves_out_the_mismatch_samples(sweep8, tmp_path):
    run_folder(tmp_path, "pout8_ss_hot", "pout8", "ss_hot", "pout_dbm = 13.2\n")
    run_folder(tmp_path, "pout8_ss_hot", "pout8", "ss_hot_sample_1", "pout_dbm = 12.9\n")
    row = sweep8.Row("output", "pout8", "pout8", "pout_dbm", low=13)
    assert [path.name for path in sweep8.nominal(row, "ss_hot")] == ["ss_hot"]


def test_samples_list_every_run_and_the_misses(sweep8, tmp_path):
    run_folder(tmp_path, "pout8_ss_hot", "pout8", "ss_hot", "pout_dbm = 13.2\npae_pct = 9\n")
    run_folder(tmp_path, "pout8_ss_hot", "pout8", "ss_hot_sample_1", "pout_dbm = 12.9\npae_pct = 8.5\n")
    table, misses = sweep8.samples("pout8_ss_hot", "pout8", ("pout_dbm", "pae_pct"), low=13)
    assert table == [("ss_hot", 13.2, 9.0), ("ss_hot_sample_1", 12.9, 8.5)]
    assert misses == ["pout8 ss_hot_sample_1: pout_dbm 12.9"]


def test_a_run_with_no_figure_fails(sweep8, tmp_path):
    folder = run_folder(tmp_path, "pout8_tt", "pout8", "tt", "pout8: ngspice failed\n")
    with pytest.raises(MeasurementError, match="no pout_dbm"):
        sweep8.figure(folder, "pout_dbm")
    nan = run_folder(tmp_path, "pout8_ff_hot", "pout8", "ff_hot", "pout_dbm = nan\n")
    with pytest.raises(MeasurementError):
        sweep8.figure(nan, "pout_dbm")
    with pytest.raises(MeasurementError, match="no run folders"):
        sweep8.folders("wake8_tt", "wake8")


def test_a_missed_or_missing_corner_is_listed(sweep8, tmp_path):
    # one row's runs only: every other row has no run folder, so each is listed with no figure
    run_folder(tmp_path, "short_tt", "sp8", "tt", "s21_db = 8.5\n")
    misses = []
    lines = sweep8.table_rows(misses)
    assert "     - 8.5 (missed)" in lines
    assert any(miss.startswith("S21 at 60 GHz at tt: 8.5") for miss in misses)
    assert any("S21 at 60 GHz at ss_cold" in miss and "no run folders" in miss for miss in misses)
