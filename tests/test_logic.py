import pytest

from suitag import logic

ROUTE = """[INFO DRT-0199]   Number of violations = 17.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def test_figures_read_each_name():
    text = "checks = 50901\nfailures = 0\nsetup_slack_slow_ns = -0.25\nreset_unknowns = 3e0\n"
    assert logic.figures(text, ["checks", "failures", "setup_slack_slow_ns", "reset_unknowns"]) == {
        "checks": 50901, "failures": 0, "setup_slack_slow_ns": -0.25, "reset_unknowns": 3}


def test_prefixed_names_are_not_taken():
    with pytest.raises(logic.LogicError, match="failures: not printed"):
        logic.figures("rtl_failures = 0\n", ["failures"])


@pytest.mark.parametrize("text", ["checks = 1\nchecks = 2\n", "checks = nan\n", "checks =\n", ""])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(logic.LogicError):
        logic.figures(text, ["checks"])


@pytest.mark.parametrize("last", [0, 5])
def test_route_violations_of_the_last_iteration(last):
    assert logic.route_violations(ROUTE.format(last=last)) == last


def test_route_without_its_end_fails():
    with pytest.raises(logic.LogicError, match="did not complete"):
        logic.route_violations(ROUTE.format(last=0).replace("Complete detail routing", ""))


def test_route_without_a_count_fails():
    with pytest.raises(logic.LogicError, match="no violation count"):
        logic.route_violations("[INFO DRT-0198] Complete detail routing.\n")
