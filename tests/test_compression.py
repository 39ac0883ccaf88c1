import numpy as np
import pytest

from sacpa import MeasurementError
from sacpa.compression import compression_point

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
