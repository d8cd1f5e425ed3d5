"""Known answers of the flow bench's readers: slack, route violations, derate and size."""

import pytest

from flow import figures

SESSION = """\
== setup
max_delay/setup group clk250

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
counter.count[8]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)    4.3438    4.1843    {first} ({first_verdict})
code_b[3] (output)                       2.7000    2.3000    0.4000 (MET)

max_delay/setup group word_clk

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
word[9] (output)                        8.2052    5.3363    {second} ({second_verdict})

== hold
min_delay/hold group clk250

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
counter.count[1]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)    0.7547    0.8100    0.0553 (MET)
code_b[0] (output)                       0.2000    0.2310    0.0310 (MET)

== worst
worst slack max {worst}
worst slack min 0.0310
== size
cells 5377
cell_area_um2 74087
core_area_um2 135694
"""


def session(first, second, worst=None):
    verdict = {True: "VIOLATED", False: "MET"}
    return SESSION.format(first=f"{first:.4f}", first_verdict=verdict[first < 0], second=f"{second:.4f}",
                          second_verdict=verdict[second < 0], worst=f"{min(first, second) if worst is None else worst:.4f}")


def test_slack_is_the_least_over_every_group_in_both_orders():
    assert figures.slacks(session(-0.1406, 0.2500)) == (-0.1406, 0.0310)
    assert figures.slacks(session(0.2500, -0.1406)) == (-0.1406, 0.0310)
    assert figures.slacks(session(0.1600, 0.2900)) == (0.1600, 0.0310)


def test_slack_that_disagrees_with_the_timers_worst_fails():
    with pytest.raises(figures.ReportError, match="not the least"):
        figures.slacks(session(0.1600, 0.2900, worst=0.3200))


def test_verdict_against_the_sign_fails():
    text = session(0.1600, 0.2900).replace("0.1600 (MET)", "0.1600 (VIOLATED)")
    with pytest.raises(figures.ReportError, match="disagree"):
        figures.slacks(text)


@pytest.mark.parametrize("cut", ["== hold", "worst slack min", "== setup"])
def test_a_session_cut_short_fails(cut):
    text = session(0.1600, 0.2900)
    with pytest.raises(figures.ReportError):
        figures.slacks(text[:text.index(cut)])


def test_garbled_worst_slack_fails():
    text = session(0.1600, 0.2900)
    with pytest.raises(figures.ReportError, match="unreadable"):
        figures.slacks(text.replace("worst slack max 0.1600", "worst slack max 0.16x0"))
    with pytest.raises(figures.ReportError):
        figures.slacks(text.replace("worst slack max 0.1600", "worst slack max INF"))


def timed(*blocks):
    """A session as the timing script writes it: the size, then each period's reports."""
    text = SESSION[SESSION.index("== size"):]
    for period, first, second in blocks:
        text += f"== period {period}\n" + session(first, second).split("== size")[0]
    return text


PERIODS = ("4.0", "3.2", "2.5")


def test_each_period_is_read_apart_in_both_orders():
    blocks = [("4.0", 0.0143, 1.2000), ("3.2", -0.7757, 0.4000), ("2.5", -1.4757, -0.3000)]
    for order in (blocks, blocks[::-1]):
        parts = figures.periods(timed(*order), PERIODS)
        assert {period: figures.slacks(part) for period, part in parts.items()} == {
            "4.0": (0.0143, 0.0310), "3.2": (-0.7757, 0.0310), "2.5": (-1.4757, 0.0310)}
    assert figures.design_size(timed(*blocks)) == (5377, 74087.0, 135694.0)


def test_a_missing_twice_or_unexpected_period_fails():
    with pytest.raises(figures.ReportError, match="no timing at period 2.5"):
        figures.periods(timed(("4.0", 0.1, 0.2), ("3.2", 0.1, 0.2)), PERIODS)
    with pytest.raises(figures.ReportError, match="twice"):
        figures.periods(timed(("4.0", 0.1, 0.2), ("3.2", 0.1, 0.2), ("3.2", 0.1, 0.2), ("2.5", 0.1, 0.2)), PERIODS)
    with pytest.raises(figures.ReportError, match="unexpected period 5.0"):
        figures.periods(timed(("4.0", 0.1, 0.2), ("3.2", 0.1, 0.2), ("2.5", 0.1, 0.2), ("5.0", 0.1, 0.2)), PERIODS)
    with pytest.raises(figures.ReportError, match="no timing"):
        figures.periods("", PERIODS)


def test_a_garbled_period_marker_fails():
    text = timed(("4.0", 0.1, 0.2), ("3.2", 0.1, 0.2), ("2.5", 0.1, 0.2)).replace("== period 3.2", "== period")
    with pytest.raises(figures.ReportError, match="no timing at period 3.2"):
        figures.periods(text, PERIODS)


def test_a_period_cut_short_fails():
    text = timed(("4.0", 0.1, 0.2), ("3.2", -0.6, 0.2), ("2.5", -1.1, 0.2))
    cut = text[:text.index("worst slack max -1.1000")]
    part = figures.periods(cut, PERIODS)["2.5"]
    with pytest.raises(figures.ReportError, match="no worst max slack"):
        figures.slacks(part)


def test_size():
    assert figures.design_size(session(0.16, 0.29)) == (5377, 74087.0, 135694.0)
    with pytest.raises(figures.ReportError, match="core_area_um2"):
        figures.design_size(session(0.16, 0.29).replace("core_area_um2 135694\n", ""))


ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 214.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 37.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
Total wire length = 141057 um.
"""


def test_route_violations_are_the_last_count_before_completion():
    assert figures.route_violations(ROUTE_LOG.format(last=0)) == 0
    assert figures.route_violations(ROUTE_LOG.format(last=3)) == 3


def test_route_log_without_completion_or_count_fails():
    with pytest.raises(figures.ReportError, match="did not complete"):
        figures.route_violations(ROUTE_LOG.format(last=0).replace("Complete detail routing", "Aborted"))
    with pytest.raises(figures.ReportError, match="no violation count"):
        figures.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_report_counts_each_violation():
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal2.MinStp\n  srcs: net3\n"
    assert figures.drc_report_violations(report) == 2
    assert figures.drc_report_violations("") == 0


def test_derate_is_the_least_of_every_kind():
    # as the timer writes back equal cell and net derates
    assert figures.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n") == 5.0
    written = ("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -net_delay -early 0.9800\n"
               "set_timing_derate -cell_delay -late 1.0500\nset_timing_derate -net_delay -late 1.0700\n")
    assert figures.derate_pct(written) == 2.0
    swapped = written.replace("0.9800", "0.9500").replace("-cell_delay -early 0.9500", "-cell_delay -early 0.9800")
    assert figures.derate_pct(swapped) == 2.0
    late = written.replace("0.9800", "0.9000").replace("-cell_delay -late 1.0500", "-cell_delay -late 1.0300")
    assert figures.derate_pct(late) == 3.0


def test_a_kind_without_derate_fails():
    with pytest.raises(figures.ReportError, match="no derate for cell_delay early clock"):
        figures.derate_pct("set_timing_derate -cell_delay -early -data 0.9500\nset_timing_derate -late 1.0500\n"
                           "set_timing_derate -net_delay -early 0.9500\n")
    with pytest.raises(figures.ReportError):
        figures.derate_pct("")


def test_an_instance_derate_is_not_the_global_one():
    with pytest.raises(figures.ReportError):
        figures.derate_pct("set_timing_derate -early 0.9500 [get_cells u1]\nset_timing_derate -late 1.0500\n")
