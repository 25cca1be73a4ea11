import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from collect_figures import figures, table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_known_log():
    found = figures(CASES / "figures_sample.log")
    assert found == {"code": 7.0, "t_flag_ns": 25.31, "bounce_mv": 14.2, "t_wake_ns": 2.95e1}


def test_names_in_any_order():
    rows = table([("a", CASES / "figures_sample.log")], ["bounce_mv", "code"])
    assert rows == [["a", "ok", 14.2, 7.0]]
    rows = table([("a", CASES / "figures_sample.log")], ["code", "bounce_mv"])
    assert rows == [["a", "ok", 7.0, 14.2]]


def test_missing_and_garbled_logs_fail():
    rows = table([("gone", CASES / "no_such.log"), ("garbled", CASES / "figures_garbled.log")],
                 ["code", "t_flag_ns"])
    assert rows[0][1] == "failed: no code t_flag_ns"
    assert rows[1][1] == "failed: no t_flag_ns"
