"""Tests of crossings/run.py (make crossings): the configuration kept in step with the channel's, the
figures read from a run's logs, the worst value and its verdict in both orders, the trim law, and
missing or garbled figures, which must fail."""

import copy
import importlib.util
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
# loaded under its own name: flow/run.py and crossings/run.py are both "run"
_spec = importlib.util.spec_from_file_location("crossings_run", os.path.join(HERE, "..", "crossings", "run.py"))
cx = importlib.util.module_from_spec(_spec)
sys.modules["crossings_run"] = cx
_spec.loader.exec_module(cx)


@pytest.fixture(scope="module")
def configs():
    return cx.load(cx.CONFIG), cx.load(cx.CHANNEL), cx.load(cx.LIMITS)


# ---- the configuration --------------------------------------------------------------------------

def test_crossings_config_in_step(configs):
    assert cx.check_config(*configs) == []


def test_changed_bench_is_caught(configs):
    cross, channel, limits = configs
    c = copy.deepcopy(cross)
    for b in c["bench"]:
        if b["name"] == "settle":
            b["minutes"] = 99
    assert any("settle" in x for x in cx.check_config(c, channel, limits))


def test_missing_crossing_and_include_are_caught(configs):
    cross, channel, limits = configs
    c = copy.deepcopy(cross)
    c["corner"] = [k for k in c["corner"] if k["name"] != "ss_cold_5v5"]
    c["include"] = "signoff/channel.limits.toml"
    bad = cx.check_config(c, channel, limits)
    assert any("ss_cold_5v5" in x for x in bad)
    assert any("include" in x for x in bad)


def test_changed_locked_corner_is_caught(configs):
    cross, channel, limits = configs
    c = copy.deepcopy(cross)
    for k in c["corner"]:
        if k["name"] == "ss_cold":
            k["temp"] = -30
    assert any("ss_cold" in x for x in cx.check_config(c, channel, limits))


def test_every_planned_figure_has_a_judge_and_its_rows_exist(configs):
    cross, channel, limits = configs
    row_limits = cx.rows(channel, limits)
    for _, _, bench, params in cx.plan():
        for fig in cx.EXPECTED[bench]:
            for j in cx.judges_of(bench, fig, params):
                cx.limits_of(j, row_limits, params)


def test_plan_ids_are_unique():
    ids = [cx.job_id(c, b, p) for _, c, b, p in cx.plan()]
    assert len(ids) == len(set(ids))


# ---- figures from the logs ----------------------------------------------------------------------

LOG = """Doing analysis at TEMP = -40.000000
* slot 2 (rising): settled in 0.5773 us
t_us = 0.577262
vos_mv = 3.1
t_us = 0.588183
mean_err_mv = 12.6
mean_err_mv = 14.1
"""


def test_figures_known():
    got = cx.parse_figures([LOG], cx.EXPECTED["settle"])
    assert got == {"t_us": [0.577262, 0.588183], "mean_err_mv": [12.6, 14.1]}


def test_figures_from_two_logs_add_up():
    got = cx.parse_figures(["t_us = 1\nmean_err_mv = 2\n", "t_us = 3\nmean_err_mv = 4\n"],
                           cx.EXPECTED["settle"])
    assert got["t_us"] == [1.0, 3.0]


def test_missing_figure_fails():
    with pytest.raises(cx.RunError):
        cx.parse_figures(["t_us = 0.5\nt_us = 0.6\n"], cx.EXPECTED["settle"])


def test_short_count_fails():
    with pytest.raises(cx.RunError):
        cx.parse_figures(["t_us = 0.5\nmean_err_mv = 1\nmean_err_mv = 2\n"], cx.EXPECTED["settle"])


@pytest.mark.parametrize("bad", ["t_us = abc", "t_us = nan", "t_us = inf"])
def test_garbled_value_fails(bad):
    with pytest.raises(cx.RunError):
        cx.parse_figures([LOG + bad + "\n"], cx.EXPECTED["settle"])


def test_optional_figure_may_be_absent():
    text = "\n".join(f"{n} = 1" for n, c in cx.EXPECTED["powerup_dip"].items() if c is not None)
    got = cx.parse_figures([text], cx.EXPECTED["powerup_dip"])
    assert "t_us" not in got


# ---- worst and verdict --------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.8, 1.3, 0.9], [1.3, 0.9, 0.8]])
def test_worst_of_a_max_both_orders(values):
    w, i = cx.worst(values, None, 1.2)
    assert w == 1.3 and values[i] == 1.3
    assert cx.verdict(values, None, 1.2) == "MISSED"


@pytest.mark.parametrize("values", [[61.0, 58.0], [58.0, 61.0]])
def test_worst_of_a_min_both_orders(values):
    assert cx.worst(values, 55, None)[0] == 58.0
    assert cx.verdict(values, 55, None) == "met"
    assert cx.verdict(values, 60, None) == "MISSED"


def test_worst_of_two_sided_limits():
    # -4.5 is 0.5 from its bound, 4.0 is 1.0 from its own: -4.5 is the worst
    assert cx.worst([4.0, -4.5], -5, 5)[0] == -4.5
    assert cx.worst([-4.5, 4.8], -5, 5)[0] == 4.8
    assert cx.verdict([4.0, -5.1], -5, 5) == "MISSED"


def test_trim_law_known():
    at8 = 0.8 + 0.4 * 8 / 15
    ratio, law, dev = cx.trim_law(0.8 / at8, 1.0, 0)
    assert law == pytest.approx(0.8 / at8)
    assert dev == pytest.approx(0.0, abs=1e-9)
    # code 15 reading its code 0 current: far out, and negative
    _, _, dev = cx.trim_law(0.8 / at8, 1.0, 15)
    assert dev == pytest.approx(-40.0, abs=1e-6)
    with pytest.raises(cx.RunError):
        cx.trim_law(1.0, 0.0, 15)


def test_judge_by_parameter():
    j = ("param", "code", "the code asked")
    assert cx.limits_of(j, {}, {"code": "15"})[:2] == (15.0, 15.0)
    assert cx.verdict([0.0], *cx.limits_of(j, {}, {"code": "15"})[:2]) == "MISSED"
    with pytest.raises(cx.RunError):
        cx.limits_of(j, {}, {"tramp": "1e-6"})
