import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "diagnostics"))
import run  # noqa: E402


def test_figures_come_from_the_post_log():
    output = "ac slow_cold: gm_ms=30.648, s11_max_db=-15.952\nrow gm, met\n"
    figures, reason, failed = run.outcome(output, "gm_ms = 30.6483\ns11_max_db = -15.9522\n", "ac", "slow_cold")
    assert figures == {"gm_ms": 30.6483, "s11_max_db": -15.9522}
    assert (reason, failed) == ("", False)


def test_refused_figure_is_a_result():
    output = ("iip2 tt: the post of bench iip2 exited with 1: error: HD2 rises 11.15, 13.24 dB per 6 dB; "
              "see build/x/post.log\n")
    figures, reason, failed = run.outcome(output, "", "iip2", "tt")
    assert figures == {} and not failed
    assert reason == "refused: HD2 rises 11.15, 13.24 dB per 6 dB"


@pytest.mark.parametrize("output", [
    "dc tt: ngspice: Error: no such device; see build/x/run.log\n",
    "Not a sign-off.\n",
    "ac tt: gm_ms=1\nac tt: gm_ms=2\n",
])
def test_failed_or_missing_run_fails(output):
    assert run.outcome(output, "", output.split()[0], "tt")[2]


def test_table_marks_runs_without_figures():
    results = {("ac", "tt"): ({"gm_ms": 35.6}, "", False), ("ac", "slow_cold"): ({}, "refused: no tone", False)}
    text = run.table(results, ["ac"], ["tt", "slow_cold"], by_corner=False)
    assert "| ac.gm_ms | 35.6 | refused |" in text
    assert "- ac at slow_cold: refused: no tone" in text
