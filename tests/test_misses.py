import pytest

from conftest import hold_or_list, listed_misses

PENDING = """\
sar10:lef                                  no LEF view is written yet
rovsar:tool:noise_vs_ngspice               comparator noise prediction not yet held against ngspice
rovsar:miss:droop_at_ss_cold               12.4% at ss_cold against 10%
rovsar:miss:empty_reason
rovsar:miss:*                              a test case that fails, kept and listed with its reason
"""


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    return path


def test_listed_misses(pending):
    assert listed_misses(pending) == {"droop_at_ss_cold": "12.4% at ss_cold against 10%", "empty_reason": ""}


def test_passing_case_not_listed(pending):
    hold_or_list("ron_at_tt", True, "3.1%", pending)


def test_passing_case_still_listed(pending):
    with pytest.raises(AssertionError, match="rovsar:miss:droop_at_ss_cold passes now"):
        hold_or_list("droop_at_ss_cold", True, "8.0%", pending)


def test_missing_case_listed_with_its_figure(pending):
    hold_or_list("droop_at_ss_cold", False, "12.4%", pending)


def test_missing_case_not_listed(pending):
    with pytest.raises(AssertionError, match="is not listed as rovsar:miss:ron_at_tt"):
        hold_or_list("ron_at_tt", False, "17.0%", pending)


@pytest.mark.parametrize("name, figure", [
    ("droop_at_ss_cold", "13.1%"),
    ("empty_reason", "2.0 V"),
])
def test_missing_case_listed_without_its_figure(pending, name, figure):
    with pytest.raises(AssertionError, match="must give the figure reached"):
        hold_or_list(name, False, figure, pending)


def test_wildcard_row_is_not_a_miss(pending):
    assert "*" not in listed_misses(pending)
    with pytest.raises(AssertionError, match="is not listed"):
        hold_or_list("*", False, "a test case that fails", pending)


@pytest.mark.parametrize("name", ["lef", "noise_vs_ngspice", "tool:noise_vs_ngspice"])
def test_other_rows_are_not_misses(pending, name):
    with pytest.raises(AssertionError, match="is not listed"):
        hold_or_list(name, False, "no LEF view", pending)


def test_missing_pending_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        hold_or_list("droop_at_ss_cold", True, "8.0%", tmp_path / "nothere")


def test_figure_is_matched_whole(pending, miss):
    # 2.4% is only a part of the listed 12.4%
    try:
        hold_or_list("droop_at_ss_cold", False, "2.4%", pending)
        matched = True
    except AssertionError:
        matched = False
    miss("figure_matched_whole", not matched, "2.4% taken as the listed 12.4%")
