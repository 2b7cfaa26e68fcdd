"""Tests of the flow bench's readers"""

import tomllib

import pytest

from scola import flow

SLACKS = """slack setup slow = {setup_slow}
slack hold slow = {hold_slow}
slack setup fast = {setup_fast}
slack hold fast = {hold_fast}
slack setup cold = {setup_cold}
slack hold cold = {hold_cold}
slack setup tt = -9.0
slack hold tt = -9.0
"""


@pytest.mark.parametrize("slow, cold, fast", [(0.2, 0.5, 0.6), (0.6, 0.5, 0.2), (0.5, 0.2, 0.6)])
def test_worst_slack_is_taken_over_the_three_corners(slow, cold, fast):
    print("checking the worst slack in any order, with tt left out")
    text = SLACKS.format(setup_slow=slow, hold_slow=-slow, setup_fast=fast, hold_fast=-fast, setup_cold=cold,
                         hold_cold=-cold)
    setup, hold = flow.worst_slacks(text)
    assert setup == pytest.approx(0.2)
    assert hold == pytest.approx(-0.6)


def test_missing_or_repeated_corner_fails():
    print("checking that a missing or repeated slack stops the bench")
    text = SLACKS.format(setup_slow=0.2, hold_slow=0.1, setup_fast=0.3, hold_fast=0.1, setup_cold=0.2,
                         hold_cold=0.1)
    with pytest.raises(ValueError, match="fast"):
        flow.worst_slacks(text.replace("slack hold fast = 0.1\n", ""))
    with pytest.raises(ValueError, match="two"):
        flow.worst_slacks(text + "slack setup slow = 0.5\n")
    with pytest.raises(ValueError):
        flow.worst_slacks(text.replace("slack setup slow = 0.2", "slack setup slow = n/a"))


def test_last_violation_count_of_detailed_routing():
    print("checking the route violation count")
    text = ("[INFO DRT-0199]   Number of violations = 14.\n"
            "[INFO DRT-0199]   Number of violations = 3.\n")
    assert flow.route_violations(text) == 3
    with pytest.raises(ValueError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_areas_are_read_and_required():
    print("checking the area lines")
    assert flow.areas("area die_um2 = 8647.1\narea core_um2 = 7847.5\n") == (8647.1, 7847.5)
    with pytest.raises(ValueError):
        flow.areas("area die_um2 = 8647.1\n")


def delay_report(value):
    """Delay lines of every port at the three corners, each port at value except clk_b."""
    lines = []
    for corner in ("tt", "slow", "cold", "fast", "fast_hot"):
        for ports in flow.GROUPS.values():
            for port in ports:
                for transition in ("rise", "fall"):
                    delay = value + (0.4 if port == "clk_b" and transition == "rise" else 0.0)
                    lines.append(f"delay {corner} rise {port} {transition} = {delay}")
                    lines.append(f"delay {corner} fall {port} {transition} = {value - 0.1}")
    return "\n".join(lines) + "\n"


def test_group_delay_is_the_latest_of_its_ports_and_edges():
    print("checking the group delays")
    delays = flow.group_delays(delay_report(1.0))
    assert set(delays) == {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"}
    assert delays["ss_cold"]["comparator_clock"] == {"rise": pytest.approx(1.4), "fall": pytest.approx(1.0)}
    assert delays["tt"]["dac"] == {"rise": pytest.approx(1.0), "fall": pytest.approx(1.0)}


def test_missing_corner_or_port_delay_fails():
    print("checking that a missing delay stops the delay file")
    text = delay_report(1.0)
    with pytest.raises(ValueError, match="fast"):
        flow.group_delays("".join(line + "\n" for line in text.splitlines() if " fast " not in line))
    with pytest.raises(ValueError, match="coarse"):
        flow.group_delays("".join(line + "\n" for line in text.splitlines()
                                  if "coarse_a fall" not in line and "coarse_b fall" not in line))


def test_delay_file_round_trips():
    print("checking the delay file text")
    delays = flow.group_delays(delay_report(1.0))
    table = tomllib.loads(flow.delay_file(delays, "a test run"))
    assert table["ss_hot"]["comparator_clock"]["rise_ns"] == pytest.approx(1.4)
    assert table["groups"]["dac"][0] == "dp_h[0]"
    assert table["ff_cold"]["liberty"] == "sky130_fd_sc_hd__ff_n40C_1v95"
    assert table["ss_cold"]["liberty"] == "sky130_fd_sc_hd__ss_n40C_1v60"
