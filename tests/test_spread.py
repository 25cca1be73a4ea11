import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from censlew.spread import (SpreadError, chi2_quantile, relative_spread,  # noqa: E402
                            sample_values, worst)

CASES = ROOT / "tests" / "cases" / "spread"


def test_chi_square_quantiles():
    assert chi2_quantile(0.10, 29) == pytest.approx(19.7677, abs=1e-3)
    assert chi2_quantile(0.10, 4) == pytest.approx(1.06362, abs=1e-4)
    assert chi2_quantile(0.90, 1) == pytest.approx(2.70554, abs=1e-4)
    assert chi2_quantile(0.50, 2) == pytest.approx(2 * math.log(2), abs=1e-6)


def test_known_spread():
    spread = relative_spread([9.0, 11.0, 10.0, 10.5, 9.5])
    assert spread["mean"] == pytest.approx(10.0)
    assert spread["ratio"] == pytest.approx(math.sqrt(0.625) / 10)
    assert spread["upper"] == pytest.approx(0.15332, abs=2e-4)


def test_thirty_samples_bound():
    values = [1.0 + 0.05 * ((k % 3) - 1) for k in range(30)]
    spread = relative_spread(values)
    assert spread["upper"] / spread["ratio"] == pytest.approx(1.2112, abs=1e-3)


def test_sample_logs_by_corner():
    values = sample_values(CASES / "good", "i_p2_ua", samples=5)
    assert values["tt"] == [9.0, 11.0, 10.0, 10.5, 9.5]
    assert values["ss_n40C_1v62"] == [5.0, 7.0, 6.0, 4.0, 8.0]


def test_worst_in_either_order():
    narrow = relative_spread([9.0, 11.0, 10.0, 10.5, 9.5])
    wide = relative_spread([5.0, 7.0, 6.0, 4.0, 8.0])
    assert worst({"tt": narrow, "ss": wide}) == "ss"
    assert worst({"ss": wide, "tt": narrow}) == "ss"
    assert worst({"tt": wide, "ss": narrow}) == "tt"


def test_garbled_or_missing_samples_fail():
    with pytest.raises(SpreadError, match="sample 3"):
        sample_values(CASES / "garbled", "i_p2_ua")
    with pytest.raises(SpreadError, match="instead of 1 to"):
        sample_values(CASES / "gap", "i_p2_ua")
    with pytest.raises(SpreadError, match="instead of 1 to 30"):
        sample_values(CASES / "good", "i_p2_ua", samples=30)
    with pytest.raises(SpreadError):
        sample_values(CASES / "good", "no_such_figure")
    with pytest.raises(SpreadError, match="too few"):
        relative_spread([1.0, 1.1])


def test_command_exits_non_zero_on_failure():
    script = ROOT / "tools" / "censlew" / "spread.py"
    good = subprocess.run([sys.executable, script, CASES / "good", "--figure", "i_p2_ua"],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "| tt | 5 | 10 | 7.91% | 15.33% |" in good.stdout
    assert "worst: ss_n40C_1v62" in good.stdout
    bad = subprocess.run([sys.executable, script, CASES / "garbled", "--figure", "i_p2_ua"],
                         capture_output=True, text=True)
    assert bad.returncode != 0
