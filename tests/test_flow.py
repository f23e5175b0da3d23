"""Flow bench parsing tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "bench"):
    sys.path.insert(0, str(folder))

import flow  # noqa: E402
from flow import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
TIMING = ("setup_slack_ps", "hold_slack_ps", "flow_cells", "core_area_um2", "timing_done")


def corner(**changes):
    """Return one corner's timing figures as timing.tcl prints them, in ps."""
    values = flow.figures(read("timing_prescaler.txt"), flow.TIMING)
    return {**values, **changes}


def read(name):
    return (CASES / name).read_text()


def test_reads_the_cell_count_after_synthesis():
    assert flow.synth_cells(read("synth_stat.txt")) == 1234


def test_refuses_a_synthesis_report_of_another_module():
    text = read("synth_stat.txt").replace("=== timbre_ctrl ===", "=== timbre_regs ===")
    with pytest.raises(BenchError, match="no section"):
        flow.synth_cells(text)


def test_refuses_a_synthesis_report_without_a_count():
    text = read("synth_stat.txt").replace("150.500 cells", "150.500 cell area")
    with pytest.raises(BenchError, match="no cell count"):
        flow.synth_cells(text)


def test_takes_the_last_violation_count_of_the_router():
    assert flow.route_violations(read("route.log")) == 0
    assert flow.route_violations(read("route_open.log")) == 2


def test_refuses_a_route_log_that_stops_early():
    with pytest.raises(BenchError, match="completed"):
        flow.route_violations(read("route_truncated.log"))


def test_refuses_a_route_log_without_counts():
    with pytest.raises(BenchError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_reads_the_timing_figures():
    values = flow.figures(read("timing_slow.txt"), TIMING)
    assert values == {"setup_slack_ps": 41.27, "hold_slack_ps": 96.5, "flow_cells": 4190,
                      "core_area_um2": 940.85, "timing_done": 1}


def test_refuses_a_garbled_figure():
    with pytest.raises(BenchError, match="setup_slack_ps = 41.27ps, not a number"):
        flow.figures(read("timing_garbled.txt"), TIMING)


def test_refuses_a_missing_figure():
    with pytest.raises(BenchError, match="no hold_slack_ps, timing_done"):
        flow.figures(read("timing_missing.txt"), TIMING)


def test_refuses_a_figure_given_twice_or_not_finite():
    with pytest.raises(BenchError, match="twice"):
        flow.figures("figure: hold_slack_ps = 1.0\nfigure: hold_slack_ps = 2.0\n", ("hold_slack_ps",))
    with pytest.raises(BenchError, match="not a number"):
        flow.figures("figure: hold_slack_ps = nan\n", ("hold_slack_ps",))


@pytest.mark.parametrize("slow, fast", [(41.27, 1210.0), (1210.0, 41.27)])
def test_takes_the_worse_of_unequal_corner_slacks(slow, fast):
    assert flow.worse(slow, fast) == 41.27


@pytest.mark.parametrize("slow, fast", [(-12.5, 30.0), (30.0, -12.5)])
def test_takes_a_negative_slack_at_either_corner(slow, fast):
    assert flow.worse(slow, fast) == -12.5


def test_reads_the_total_power():
    assert flow.total_power_mw(read("power.json")) == pytest.approx(0.443)


def test_refuses_a_garbled_power_report():
    with pytest.raises(BenchError, match="total power"):
        flow.total_power_mw(read("power_garbled.json"))
    with pytest.raises(BenchError, match="total power"):
        flow.total_power_mw('{"Sequential": {"total": 1.14e-04}}')
    with pytest.raises(BenchError, match="total power of 0.0 W"):
        flow.total_power_mw('{"Total": {"total": 0.0}}')


def test_names_the_registers_by_their_rtl_bits():
    assert flow.register_names(read("netlist.v")) == ["counter.fill[0]", "early_sample", "filter.integrator[10]",
                                                      "dither.fine_code[4]", "dither.sync1", "prescaler_seen"]


def test_names_the_registers_on_the_prescaler_clock():
    assert flow.prescaler_registers(read("netlist.v")) == ["dither.fine_code[4]", "dither.sync1"]


def test_refuses_a_netlist_without_a_prescaler_register():
    text = read("netlist.v").replace(".CLK(prescaler)", ".CLK(clk)")
    with pytest.raises(BenchError, match="no register clocked by prescaler"):
        flow.prescaler_registers(text)


def test_refuses_a_netlist_without_registers():
    with pytest.raises(BenchError, match="no register"):
        flow.register_names("module timbre_ctrl(clk);\nendmodule\n")


def test_writes_each_register_and_input_activity_per_ps():
    names = ["counter.fill[0]", "filter.integrator[10]", "dither.accumulator[0]"]
    transitions = {"counter.fill[0]": 0, "filter.integrator[10]": 5, "dither.accumulator[0]": 22,
                   **{name: 4 for name in flow.INPUT_PORTS}}
    high = {"counter.fill[0]": 11, "filter.integrator[10]": 3, "dither.accumulator[0]": 20,
            **{name: 5 for name in flow.INPUT_PORTS}}
    record = {"cycles": 11, "prescaler_edges": 45, "transitions": transitions, "high": high}
    text = flow.activity_tcl(record, names, ["dither.accumulator[0]"])
    assert "    {counter.fill[0]} {0.000000e+00 1.00000}\n" in text
    assert "    {filter.integrator[10]} {1.250000e-04 0.27273}\n" in text
    assert "    {dither.accumulator[0]} {5.000000e-04 0.44444}\n" in text
    assert "    {early} {1.000000e-04 0.45455}\n" in text
    assert "    {g[3]} {2.500000e-04 0.50000}\n" in text


def test_refuses_an_activity_record_without_prescaler_edges():
    record = {"cycles": 11, "prescaler_edges": 1, "transitions": {"dither.sync1": 0}, "high": {"dither.sync1": 0}}
    with pytest.raises(BenchError, match="holds 1 prescaler edges"):
        flow.activity_tcl(record, ["dither.sync1"], ["dither.sync1"])


def test_refuses_an_activity_record_without_a_register():
    record = {"cycles": 11, "transitions": {"early": 1}, "high": {"early": 1}}
    with pytest.raises(BenchError, match="no counter.fill"):
        flow.activity_tcl(record, ["counter.fill[0]"])
    with pytest.raises(BenchError, match="holds 0 cycles"):
        flow.activity_tcl({"transitions": {}, "high": {}}, ["counter.fill[0]"])


def test_reads_the_prescaler_and_crossing_figures():
    values = corner()
    assert values["prescaler_setup_slack_ps"] == 112.35
    assert values["crossing_slack_ps"] == 230.8
    assert values["early_to_p_ps"] == 41.6
    assert values["other_crossings"] == 0


def test_refuses_timing_without_the_crossing():
    text = read("timing_prescaler.txt").replace("figure: crossing_slack_ps = 230.80\n", "")
    with pytest.raises(BenchError, match="no crossing_slack_ps"):
        flow.figures(text, flow.TIMING)


def test_takes_the_worse_corner_of_each_slack_and_delay():
    slow = corner()
    fast = corner(prescaler_setup_slack_ps=260.0, prescaler_hold_slack_ps=12.5, crossing_slack_ps=-3.0,
                  early_to_p_ps=20.0, prescaler_to_f_ps=170.0, setup_slack_ps=300.0, hold_slack_ps=12.5)
    worst = flow.corner_figures({"slow": slow, "fast": fast})
    assert worst["prescaler_setup_slack_ns"] == pytest.approx(0.11235)
    assert worst["prescaler_hold_slack_ns"] == pytest.approx(0.0125)
    assert worst["crossing_slack_ns"] == pytest.approx(-0.003)
    assert worst["setup_slack_ns"] == pytest.approx(0.0184)
    assert worst["hold_slack_ns"] == pytest.approx(0.0125)
    assert worst["early_to_p_ps"] == 41.6
    assert worst["prescaler_to_f_ps"] == 170.0


def test_refuses_a_crossing_left_to_the_clock_edges():
    with pytest.raises(BenchError, match="fast corner finds 2 paths"):
        flow.corner_figures({"slow": corner(), "fast": corner(other_crossings=2.0)})
