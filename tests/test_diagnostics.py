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


SWEEP_OUTPUT = """pad_allowance tt c_pad=0.0: gm_ms=37.235, s11_max_db=-11.221
pad_allowance tt c_pad=0.5p: gm_ms=36.785, s11_max_db=-9.3438
Not a sign-off.
"""


def test_sweep_labels_follow_the_printed_values():
    labels = run.run_labels(SWEEP_OUTPUT, "pad_allowance", "tt", "c_pad=0,0.5p")
    assert labels == ["tt c_pad=0.0", "tt c_pad=0.5p"]
    assert run.result_line(SWEEP_OUTPUT, "pad_allowance", labels[1]) == "gm_ms=36.785, s11_max_db=-9.3438"


def test_sweep_value_without_a_line_fails():
    labels = run.run_labels(SWEEP_OUTPUT, "pad_allowance", "tt", "c_pad=0,500f,1p")
    assert labels == ["tt c_pad=0.0", "tt c_pad=0.5p", "tt c_pad=1p"]
    assert run.outcome(SWEEP_OUTPUT, "gm_ms = 1\n", "pad_allowance", labels[2])[2]


@pytest.mark.parametrize("text, value", [("0", 0.0), ("0.0", 0.0), ("0.5p", 0.5e-12), ("50f", 50e-15),
                                         ("2", 2.0), ("1meg", 1e6), ("1e-13", 1e-13), ("3M", 3e-3)])
def test_spice_numbers(text, value):
    assert run.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p", "0.5 p", "1x", "one"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        run.spice_number(text)


def sweep_results(s11_by_value):
    """Runs at tt and sf_hot, sf_hot 1 dB worse in S11 and 2 mS lower in gm."""
    results = {}
    for value, s11 in s11_by_value.items():
        results["pad", f"tt c_pad={value}"] = ({"s11_max_db": s11, "gm_ms": 36.0}, "", False)
        results["pad", f"sf_hot c_pad={value}"] = ({"s11_max_db": s11 + 1, "gm_ms": 34.0}, "", False)
    return results


LIMITS = [("s11_max_db", "<=", -8.0), ("gm_ms", ">=", 30.0)]


def test_sweep_takes_the_worst_corner_and_the_last_value_met():
    results = sweep_results({"0.2p": -9.5, "0.0": -10.0, "0.1p": -9.2, "0.4p": -8.5})
    labels = [label for _, label in results]
    text, allowed = run.sweep_table(results, labels, LIMITS)
    assert allowed == "0.2p"
    assert "| 0.1p | -8.2 (sf_hot) | 34 (sf_hot) | yes |" in text
    assert "| 0.4p | -7.5 (sf_hot) | 34 (sf_hot) | no |" in text
    assert text.index("| 0.0 |") < text.index("| 0.1p |") < text.index("| 0.2p |") < text.index("| 0.4p |")


def test_sweep_stops_at_the_first_miss():
    results = sweep_results({"0.0": -10.0, "0.1p": -8.5, "0.2p": -9.5})
    _, allowed = run.sweep_table(results, [label for _, label in results], LIMITS)
    assert allowed == "0.0"


def test_sweep_with_a_failed_run_is_not_met():
    results = sweep_results({"0.0": -10.0, "0.1p": -9.5})
    results["pad", "sf_hot c_pad=0.1p"] = ({}, "failed: ngspice", True)
    text, allowed = run.sweep_table(results, [label for _, label in results], LIMITS)
    assert allowed == "0.0"
    assert "| 0.1p | missing | missing | no |" in text


def test_sweep_met_nowhere_allows_none():
    results = sweep_results({"0.0": -7.5})
    text, allowed = run.sweep_table(results, [label for _, label in results], LIMITS)
    assert allowed is None and text.rstrip().endswith("none.")


@pytest.mark.parametrize("text", ["s11_max_db<-8", "s11_max_db <= -8", "<=-8", "gm_ms>=thirty"])
def test_garbled_limit_fails(text):
    with pytest.raises(ValueError):
        run.parse_limit(text)
