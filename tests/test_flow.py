"""Flow bench parsers: DRC, antenna and unrouted counts, slack, power and cells of the routed logic"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# DRC
def test_drc_report_counts():
    assert flow.drc_report_count(case("flow_drc_two.rpt")) == 2
    assert flow.drc_report_count(case("flow_drc_clean.rpt")) == 0


def test_drc_report_garbled_fails():
    with pytest.raises(flow.BenchError):
        flow.drc_report_count(case("flow_drc_garbled.rpt"))
    with pytest.raises(flow.BenchError):
        flow.drc_report_count("the router wrote something else\n")


def test_route_log_takes_the_last_count():
    assert flow.route_log_count(case("flow_route.log")) == 2


def test_route_log_unfinished_or_unrouted_fails():
    with pytest.raises(flow.BenchError):
        flow.route_log_count(case("flow_route_unfinished.log"))
    with pytest.raises(flow.BenchError):
        flow.route_log_count(case("flow_route.log") + "[ERROR] Design has unrouted nets.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.read(tmp_path / "5_route_drc.rpt")


# antenna and unrouted nets
def test_check_counts():
    assert flow.check_text(case("flow_check.txt")) == (3, 2)


def test_check_garbled_or_cut_fails():
    with pytest.raises(flow.BenchError):
        flow.check_text(case("flow_check_garbled.txt"))
    cut = case("flow_check.txt").replace("unrouted_nets = 2\n", "")
    with pytest.raises(flow.BenchError):
        flow.check_text(cut)


# slack
def test_sta_slacks_known_answer():
    setup, hold, electrical = flow.sta_slacks(case("flow_sta.txt"))
    assert setup == pytest.approx(1.53696, abs=1e-5)
    assert hold == pytest.approx(0.29443, abs=1e-5)
    assert electrical == 0


def test_worst_in_both_orders():
    assert flow.worst(0.3, -0.1) == -0.1
    assert flow.worst(-0.1, 0.3) == -0.1
    text = case("flow_sta.txt")
    swapped = text.replace("setup_slack_ns = 1.5369621566038454", "setup_slack_ns = -0.25")
    setup, hold, _ = flow.sta_slacks(swapped)
    assert flow.worst(setup, hold) == -0.25
    assert flow.worst(hold, setup) == -0.25
    low_hold = text.replace("hold_slack_ns = 0.2944341520599245", "hold_slack_ns = -0.125")
    setup, hold, _ = flow.sta_slacks(low_hold)
    assert flow.worst(setup, hold) == -0.125


def test_sta_loaded_unannotated_driver_fails():
    with pytest.raises(flow.BenchError, match="without parasitics"):
        flow.sta_slacks(case("flow_sta_unannotated.txt"))


def test_sta_spef_warning_fails():
    text = "Warning 1650: 6_final.spef line 136506, net ANTENNA_1 not found.\n" + case("flow_sta.txt")
    with pytest.raises(flow.BenchError, match="SPEF"):
        flow.sta_slacks(text)


def test_sta_garbled_unfinished_or_unconstrained_fails():
    with pytest.raises(flow.BenchError):
        flow.sta_slacks(case("flow_sta_garbled.txt"))
    with pytest.raises(flow.BenchError):
        flow.sta_slacks(case("flow_sta.txt").replace("sta_done\n", ""))
    with pytest.raises(flow.BenchError):
        flow.sta_slacks(case("flow_sta.txt").replace("hold_slack_ns = 0.2944341520599245", "hold_slack_ns = 1e+30"))
    unclean = case("flow_sta.txt").replace("check_setup_start\n",
                                           "check_setup_start\nWarning: There are 3 unconstrained endpoints.\n")
    with pytest.raises(flow.BenchError, match="check_setup"):
        flow.sta_slacks(unclean)


# power, cells
def test_power_known_answer():
    assert flow.power_mw(case("flow_power.rpt")) == pytest.approx(3.78, abs=1e-6)


def test_power_garbled_or_missing_fails():
    with pytest.raises(flow.BenchError):
        flow.power_mw(case("flow_power_garbled.rpt"))
    with pytest.raises(flow.BenchError):
        flow.power_mw("Error: no liberty for the typical corner\n")


def test_cells_known_answer():
    assert flow.cell_figures(case("flow_metrics.json")) == (4205, pytest.approx(61130.8))


def test_cells_missing_or_garbled_fails():
    with pytest.raises(flow.BenchError):
        flow.cell_figures(case("flow_metrics_missing.json"))
    with pytest.raises(flow.BenchError):
        flow.cell_figures(case("flow_metrics.json")[:40])


def test_sta_electrical_violators_counted():
    text = case("flow_sta.txt").replace("electrical_start\n", """electrical_start
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
track._123_/A                          0.500   0.620  -0.120 (VIOLATED)
sigma_delta._45_/B                     0.500   0.540  -0.040 (VIOLATED)

""")
    assert flow.sta_slacks(text)[2] == 2
    with pytest.raises(flow.BenchError, match="electrical"):
        flow.sta_slacks(case("flow_sta.txt").replace("electrical_start\n", "electrical_start\nmax slew\n"))
