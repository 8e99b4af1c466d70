import math

import pytest

from dentx.trim import read_figures, search
from helpers import assert_fails, figures, run_module, write_table


class Recorder:
    def __init__(self, table):
        self.table = table
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.table(code)


@pytest.mark.parametrize(
    "table, answer",
    [
        (lambda code: 500 + 10 * code, 0),
        (lambda code: 200 + 10 * code, 15),
        (lambda code: 340 + 10 * code, 6),
        (lambda code: 304 + 12 * code, 8),
    ],
)
def test_monotonic_tables(table, answer):
    tester = Recorder(table)
    code, measured = search(tester)
    assert code == answer
    assert len(tester.calls) == len(set(tester.calls)) <= 5
    assert measured == {call: table(call) for call in tester.calls}


@pytest.mark.parametrize(
    "above, answer",
    [
        (408, 10),  # the next code is nearer
        (412, 9),  # the search result is nearer
        (410, 9),  # a tie goes to the lower code
    ],
)
def test_next_code_comparison(above, answer):
    # 390 mV at code 9 and the given VOD at code 10
    table = lambda code: 300 + 10 * code if code < 10 else above + 10 * (code - 10)
    code, measured = search(Recorder(table))
    assert code == answer
    assert {9, 10} <= set(measured)


def test_search_order_and_target():
    # 410 mV at code 8 and 420 mV at code 9
    tester = Recorder(lambda code: 330 + 10 * code)
    code, _ = search(tester, target=416.0)
    assert tester.calls[:2] == [8, 12]
    assert code == 9


@pytest.mark.parametrize("bad", [None, math.nan, 0.0, -4.0, "400", math.inf])
def test_garbled_measure(bad):
    with pytest.raises(ValueError):
        search(lambda code: bad)


def test_command_line(tmp_path):
    write_table(tmp_path / "trim.txt", {"code": list(range(16)), "vod": [352 + 9.0 * code for code in range(16)]})
    completed = run_module("trim", [], tmp_path)
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert result["code"] == 5 and result["vod_mv"] == 397.0

    write_table(tmp_path / "trim.txt", {"code": list(range(8)), "vod": [352 + 9.0 * code for code in range(8)]})
    assert_fails(run_module("trim", [], tmp_path))
    (tmp_path / "trim.txt").unlink()
    assert_fails(run_module("trim", [], tmp_path))


def test_read_figures_takes_each_named_value():
    text = "Note: no compatibility mode\nvod_one = 4.012e-01\nvos_one = 0.9031\nother = 5\n"
    assert read_figures(text, ["vod_one", "vos_one"]) == {"vod_one": 0.4012, "vos_one": 0.9031}


def test_read_figures_rejects_missing_and_garbled_values():
    with pytest.raises(ValueError, match="no value printed for vos_one"):
        read_figures("vod_one = 0.4\n", ["vod_one", "vos_one"])
    with pytest.raises(ValueError, match="not a number"):
        read_figures("vod_one = $&vod_one\n", ["vod_one"])
    with pytest.raises(ValueError, match="twice"):
        read_figures("vod_one = 0.4\nvod_one = 0.5\n", ["vod_one"])
    with pytest.raises(ValueError, match="nan"):
        read_figures("vod_one = nan\n", ["vod_one"])
