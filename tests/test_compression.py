import numpy as np
import pytest

from sacpa import MeasurementError
from sacpa.compression import compression_point, read_sweep

GAIN_DB = 12.0
P_SAT_DBM = 14.0


def soft_limiter(p_in_dbm):
    p_linear = 10 ** ((p_in_dbm + GAIN_DB) / 10)
    p_sat = 10 ** (P_SAT_DBM / 10)
    return 10 * np.log10(p_linear / (1 + p_linear / p_sat))


@pytest.mark.parametrize("compression_db", [1.0, 3.0])
def test_soft_limiter(compression_db):
    p_in = np.arange(-30.0, 11.0)
    result = compression_point(p_in, soft_limiter(p_in), compression_db)

    # Pout / Plin = 1 / (1 + Plin / Psat) falls by compression_db where Plin / Psat = 10^(c/10) - 1
    p_linear = P_SAT_DBM + 10 * np.log10(10 ** (compression_db / 10) - 1)
    assert result["gain_ss_db"] == pytest.approx(GAIN_DB, abs=0.005)
    assert result["p_in_dbm"] == pytest.approx(p_linear - GAIN_DB, abs=0.02)
    assert result["p_out_dbm"] == pytest.approx(p_linear - compression_db, abs=0.02)


def test_bad_sweeps_fail():
    p_in = np.arange(-30.0, 11.0)
    p_out = soft_limiter(p_in)
    with pytest.raises(MeasurementError, match="never"):
        compression_point(p_in[:30], p_out[:30])
    with pytest.raises(MeasurementError, match="sorted"):
        compression_point(p_in[::-1], p_out[::-1])
    with pytest.raises(MeasurementError, match="sorted"):
        compression_point(np.r_[p_in[:10], p_in[9:]], np.r_[p_out[:10], p_out[9:]])
    with pytest.raises(MeasurementError, match="NaN"):
        compression_point(p_in, np.where(p_in == 0, np.nan, p_out))
    with pytest.raises(MeasurementError):
        compression_point(p_in, p_out[:-1])


def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("# made by hand\npav_dbm,pin_avail_dbm,pout_dbm,gain_db,pae_pct,pdc_mw\n"
                    "-20,-20.02,-5.96,14.06,0.33,73.5\n4,3.99,12.58,8.59,16.71,93.4\n")
    sweep = read_sweep(path)
    assert sweep["pin_avail_dbm"] == pytest.approx([-20.02, 3.99])
    assert sweep["pout_dbm"] == pytest.approx([-5.96, 12.58])
    assert sweep["pae_pct"] == pytest.approx([0.33, 16.71])

    for text in ("pav_dbm,pin_avail_dbm\n4,3.99\n", "pav_dbm,pin_avail_dbm,pout_dbm,pae_pct\n4,3.99,nan,16.7\n",
                 "pav_dbm,pin_avail_dbm,pout_dbm,pae_pct\n4,3.99,x,16.7\n"):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            read_sweep(path)
    with pytest.raises(MeasurementError):
        read_sweep(tmp_path / "missing.csv")
