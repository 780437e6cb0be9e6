"""Report parsing of the flow bench, on short report snippets."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# timing, power and size

def test_met_corner():
    figures = flow_bench.parse_sta(case("sta_met.txt"))
    assert figures["corner"] == "fast"
    assert figures["setup_slack_ns"] == pytest.approx(2.87)
    assert figures["hold_slack_ns"] == pytest.approx(0.0952)
    assert figures["power_mw"] == pytest.approx(2.032895)
    assert figures["area_um2"] == pytest.approx(16496)
    assert figures["cells"] == 1517
    assert figures["antenna_violations"] == 0


def test_negative_slack_keeps_its_sign():
    figures = flow_bench.parse_sta(case("sta_violated.txt"))
    assert figures["corner"] == "slow"
    assert figures["setup_slack_ns"] == pytest.approx(-0.231)
    assert figures["hold_slack_ns"] == pytest.approx(-0.015)
    assert figures["antenna_violations"] == 2


@pytest.mark.parametrize("name", ["sta_no_hold.txt", "sta_garbled_slack.txt",
                                  "sta_garbled_power.txt", "sta_untimed.txt"])
def test_bad_report_fails(name):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_sta(case(name))


def test_two_corners_in_one_report_fail():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_sta(case("sta_met.txt") + case("sta_violated.txt"))


def test_empty_report_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_sta("")


# detailed-route DRC

def test_drc_count():
    assert flow_bench.parse_drc(case("drc_three.rpt"), case("route_three.log")) == 3


def test_clean_route():
    assert flow_bench.parse_drc("", case("route_clean.log")) == 0


def test_drc_report_against_log():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_drc(case("drc_three.rpt"), case("route_clean.log"))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_drc("", case("route_three.log"))


def test_drc_garbled_or_uncounted_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_drc(case("drc_garbled.rpt"), case("route_three.log"))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_drc("", case("route_no_count.log"))


# a flow that cannot run

def test_failed_flow_prints_no_figure(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow_bench.py"), "--work", str(tmp_path)],
                            capture_output=True, text=True, env=environment, timeout=120)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "flow bench failed" in result.stderr


def test_missing_flow_home_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow_bench.py"), "--work", str(tmp_path)],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout


# reset test on the flow's netlists

def test_reset_count_read():
    assert flow_bench.reset_count("reset tb\nreset_unknown_outputs = 3\n", "x.v") == 3
    assert flow_bench.reset_count("reset_unknown_outputs = 0\n", "x.v") == 0


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = \n", "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n",
                                  "reset_unknown_outputs = -1\n"])
def test_reset_count_missing_or_garbled_fails(text):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.reset_count(text, "x.v")


def test_netlist_reset_fails_without_a_netlist(tmp_path):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.netlist_reset(tmp_path, tmp_path)
