import pytest

from turvane import flow

TIMING = """\
[INFO ORD-0030] Using 2 thread(s).
slack slow setup 0.412
slack slow hold 0.251
slack fast setup 3.875
slack fast hold 0.0625
cells 4301
area 43210.5
"""


def test_worst_slack_of_each_check():
    figures = flow.timing_figures(TIMING)
    assert figures["setup_slack_ns"] == pytest.approx(0.412)
    assert figures["hold_slack_ns"] == pytest.approx(0.0625)
    assert figures["setup_slack_fast_ns"] == pytest.approx(3.875)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.251)


def test_worst_slack_in_either_corner_order():
    swapped = TIMING.replace("slack slow", "slack other").replace("slack fast", "slack slow").replace("slack other", "slack fast")
    figures = flow.timing_figures(swapped)
    assert figures["setup_slack_ns"] == pytest.approx(0.412)
    assert figures["hold_slack_ns"] == pytest.approx(0.0625)
    assert figures["setup_slack_slow_ns"] == pytest.approx(3.875)


def test_negative_slack_kept_with_its_sign():
    text = TIMING.replace("slack fast hold 0.0625", "slack fast hold -1.5e-01")
    assert flow.timing_figures(text)["hold_slack_ns"] == pytest.approx(-0.15)


def test_missing_corner_fails():
    text = "".join(line + "\n" for line in TIMING.splitlines() if "fast hold" not in line)
    with pytest.raises(flow.FlowError, match="fast hold"):
        flow.timing_figures(text)


def test_untimed_corner_fails():
    with pytest.raises(flow.FlowError, match="no path"):
        flow.timing_figures(TIMING.replace("slack slow setup 0.412", "slack slow setup 1e+30"))


@pytest.mark.parametrize("line", ["slack slow setup", "slack slow setup n/a", "slack typical setup 0.1"])
def test_garbled_slack_line_fails(line):
    with pytest.raises(flow.FlowError):
        flow.timing_figures(TIMING.replace("slack slow setup 0.412", line))


def test_cells_and_area():
    assert flow.cell_figures(TIMING) == {"cells": 4301, "area_um2": pytest.approx(43210.5)}
    with pytest.raises(flow.FlowError):
        flow.cell_figures(TIMING.replace("area 43210.5", "area"))


DERATE = """\
set_propagated_clock [all_clocks]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def test_derate_read_back():
    assert flow.derate_pct(DERATE) == pytest.approx(5.0)


def test_smaller_derate_wins_in_either_order():
    split = ("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -early -net_delay 0.9800\n"
             "set_timing_derate -late 1.0500\n")
    assert flow.derate_pct(split) == pytest.approx(2.0)
    late = "set_timing_derate -early 0.9000\nset_timing_derate -late -net_delay 1.0300\nset_timing_derate -late -cell_delay 1.1\n"
    assert flow.derate_pct(late) == pytest.approx(3.0)


def test_derate_missing_on_one_side_fails():
    with pytest.raises(flow.FlowError, match="late"):
        flow.derate_pct("set_timing_derate -early 0.9500\n")
    with pytest.raises(flow.FlowError, match="net_delay"):
        flow.derate_pct("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n")


def test_garbled_derate_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_pct("set_timing_derate -early -sometimes 0.95\nset_timing_derate -late 1.05\n")


def test_instance_derate_is_not_the_global_one():
    text = DERATE.replace("-late 1.0500", "-late 1.0500 [get_cells u_x]")
    with pytest.raises(flow.FlowError, match="late"):
        flow.derate_pct(text)


ROUTE = """\
{
  "detailedroute__route__net": 5206,
  "detailedroute__route__drc_errors__iter:0": 1820,
  "detailedroute__route__drc_errors": 3,
  "detailedroute__antenna__violating__nets": 2,
  "detailedroute__antenna__violating__pins": 5,
  "detailedroute__antenna__violating__nets": 1
}
"""


def test_route_violations_from_the_last_checks():
    assert flow.route_violations(ROUTE) == (3, 1)


def test_route_metrics_without_a_count_fail():
    with pytest.raises(flow.FlowError, match="drc_errors"):
        flow.route_violations(ROUTE.replace('"detailedroute__route__drc_errors": 3,', ""))
    with pytest.raises(flow.FlowError, match="violating__nets"):
        flow.route_violations('{"detailedroute__route__drc_errors": 0}')


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"detailedroute__route__drc_errors": "none", '
                                  '"detailedroute__antenna__violating__nets": 0}'])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_child_cpu_seconds():
    assert flow.child_cpu_seconds("0m0.010s 0m0.002s\n2m3.500s 0m1.250s\n") == pytest.approx(124.75)


def test_garbled_times_fail():
    with pytest.raises(flow.FlowError):
        flow.child_cpu_seconds("0m0.010s 0m0.002s\n")
    with pytest.raises(flow.FlowError):
        flow.child_cpu_seconds("0m0.010s 0m0.002s\n2m3.5 0m1.250s\n")


def test_missing_report_fails(tmp_path, capsys):
    (tmp_path / "timing.log").write_text(TIMING)
    (tmp_path / "applied.sdc").write_text(DERATE)
    (tmp_path / "times.txt").write_text("0m0.01s 0m0.00s\n1m0.00s 0m0.00s\n")
    arguments = ["--timing", str(tmp_path / "timing.log"), "--sdc", str(tmp_path / "applied.sdc"),
                 "--route", str(tmp_path / "route.json"),
                 "--times", str(tmp_path / "times.txt"), "--started", "0"]
    assert flow.main(arguments) == 1
    assert "route.json" in capsys.readouterr().err

    (tmp_path / "route.json").write_text(ROUTE)
    assert flow.main(arguments) == 0
    printed = capsys.readouterr().out
    assert "route_violations = 4" in printed
    assert "setup_slack_ns = 0.412" in printed
    assert "derate_pct = 5" in printed
    assert "cpu_s = 60" in printed
