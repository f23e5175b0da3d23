"""Step run's start state for the model"""

import sys
from bisect import bisect_right
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
import settle  # noqa: E402
from model.loop import simulate  # noqa: E402

# Run time of model time 0, and the wrapper's reference edge ahead of the detector's
ORIGIN_PS = 45000.0
WRAPPER_LEAD_PS = 9.7

# Logic clock's lag behind ref_clk and the detector's delay to early, as a run at tt gives them
LAG_PS = settle.TREE_PS["tt"]
DETECTOR_PS = 50.0


def say(message):
    print(message, file=sys.stderr, flush=True)


def stand_in():
    """Return the stand-in oscillator, its step setup and model parameters with the step."""
    oscillator = settle.stand_in_oscillator(16, divider_delay_ps=58.9)
    lock = settle.lock_fine(oscillator.periods_ps, settle.REFERENCE_PS / 16)
    setup = settle.Setup(oscillator=oscillator, fine_preset=int(round(lock)), start_phase_ps=0.0,
                         gear_length=(0, 0), cycles=300, step=loop.STEP, step_cycle=0, early_stop=False)
    parameters = loop.model_parameters(oscillator, {"bbpd_offset_rise_ps": 2.3}, setup, LAG_PS, DETECTOR_PS)
    reference = replace(parameters.reference, step=loop.STEP, step_cycle=120)
    return oscillator, setup, replace(parameters, reference=reference, cycles=300)


def codes_at(parameters, dco, times):
    """Return the fine code and p at the DCO at each time, from the period it runs at."""
    table = {}
    for fine in range(32):
        for p in (0, 1):
            table[round(parameters.table.period(parameters.range_code, parameters.coarse, fine, p), 6)] = (fine, p)
    codes = [table[round(dco.periods[max(bisect_right(dco.starts, time) - 1, 0)], 6)] for time in times]
    return np.array([code[0] for code in codes]), np.array([code[1] for code in codes])


def wrapper_record(parameters, model, states):
    """Return a settling run's record and log as the wrapper would write them for a model run.

    Run cycle j is model cycle j + 1. states maps run cycles to the model's
    state captured at that cycle's "S" instant.
    """
    dco, n = model.dco, parameters.n
    reference = parameters.reference.edges(parameters.cycles)
    last = int(np.floor(dco.phase(reference[-1])))
    edges = dco.times(np.arange(0, last + 1, dtype=float))
    edge_fine, edge_p = codes_at(parameters, dco, edges)
    scheduled = edges[n::n] + parameters.divider_delay_ps
    cycles = np.arange(1, parameters.cycles)

    # Record each cycle as analyse and read_log give it
    instants = reference[cycles] - WRAPPER_LEAD_PS + LAG_PS + 0.5 * np.diff(
        reference)[cycles]
    fine_now, _ = codes_at(parameters, dco, instants)
    record = {"reference_ps": reference[cycles] + ORIGIN_PS, "feedback_ps": model.feedback_ps[cycles] + ORIGIN_PS,
              "phase_error_ps": model.phase_error_ps[cycles], "early": model.early[cycles].astype(float),
              "fine_integer": (model.integrator[cycles] >> 6).astype(float), "fine": fine_now.astype(float),
              "p": 1.0 - model.early[cycles], "edges_ps": edges + ORIGIN_PS, "edge_fine": edge_fine,
              "edge_p": edge_p}
    state = {name: np.zeros(cycles.size) for name in settle.STATE_NAMES}
    state["integrator"] = model.integrator[cycles] / 64.0
    state["gear"] = model.gear[cycles].astype(float)
    state["dco_edges"] = np.searchsorted(edges, instants, side="right").astype(float)
    for index, captured in states.items():
        state["gear_cycles"][index] = captured.filter_cycle
        state["accumulator"][index] = captured.dither_accumulator
        state["word_base"][index] = captured.dither_base
        state["word_fraction"][index] = captured.dither_fraction
    record["state"] = state
    log = {"reference_ps": reference[cycles] + ORIGIN_PS - WRAPPER_LEAD_PS, "feedback_edges_ps": scheduled + ORIGIN_PS}
    return record, log, instants


def clear_of_counts(parameters, model, instant):
    """Return True when no prescaler edge falls within a divider delay before an instant."""
    edges = model.dco.times(np.arange(0, 4 * 400, 4, dtype=float))
    return not np.any((edges > instant - parameters.divider_delay_ps - 1.0) & (edges <= instant + 1.0))


def test_model_table_is_the_wrappers_oscillator():
    say("step: the model's table gives the wrapper's period at every fine code, p and coarse step")
    oscillator = settle.stand_in_oscillator(16)
    table = loop.model_table(oscillator)
    for fine in (0, 7, 16, 31):
        assert table.period(0, oscillator.coarse, fine) == pytest.approx(oscillator.periods_ps[fine], abs=1e-9)
        assert table.period(0, oscillator.coarse, fine, 1) == pytest.approx(
            oscillator.periods_ps[fine] - oscillator.proportional_ps, abs=1e-9)
    assert table.period(0, oscillator.coarse + 1, 16) == pytest.approx(
        oscillator.periods_ps[16] - oscillator.coarse_step_ps, abs=1e-9)


def test_model_delays_follow_the_wrapper():
    say("step: the model's delays are the wrapper's, with the edge the wrapper waits for")
    oscillator = settle.stand_in_oscillator(16, divider_delay_ps=58.9)
    period = oscillator.periods_ps[16]
    setup = settle.Setup(oscillator=oscillator, fine_preset=16, p_delay_ps=80.0, dither_delay_ps=120.0,
                         code_delay_ps=150.0)
    delays = loop.model_delays(oscillator, setup, LAG_PS, DETECTOR_PS)
    assert delays["p_delay_ps"] == pytest.approx(DETECTOR_PS + 80.0 + 0.5 * period)
    assert delays["code_delay_ps"] == pytest.approx(LAG_PS + 150.0 + 0.5 * period)
    assert delays["dither_delay_ps"] == pytest.approx(period * np.ceil((58.9 + 120.0) / period))
    assert delays["handover_ps"] == pytest.approx(max(LAG_PS - 58.9, 0.0))
    parameters = loop.model_parameters(oscillator, {}, setup, LAG_PS, DETECTOR_PS)
    assert parameters.p_delay_ps == pytest.approx(delays["p_delay_ps"])

    # A divider slower than the logic clock's lag hands over at the edge
    slow = settle.stand_in_oscillator(16, divider_delay_ps=LAG_PS + 30.0)
    assert loop.model_delays(slow, setup, LAG_PS, DETECTOR_PS)["handover_ps"] == 0.0


def test_wrapper_delays_from_the_flow_and_the_banks():
    say("step: the wrapper's delays add the flow's logic share to the measured banks")
    import blocks

    corner = dict(settle.spice.corners()["tt"])
    banks = {"coarse_bank_delay_ps": 24.0, "fine_bank_delay_ps": 22.0, "p_bank_delay_ps": 38.0}
    divider = {"fb_delay_n16_ps": 100.0, "prescaler_delay_ps": 20.0}
    delays = loop.wrapper_delays(corner, banks, divider)
    logic = blocks.FLOW_DELAYS[blocks.FLOW_LIBRARY[corner["process"]]]
    assert delays["p_delay_ps"] == pytest.approx(logic["early_to_p"] + 38.0)
    assert delays["dither_delay_ps"] == pytest.approx(logic["prescaler_to_f"] + 22.0 - 80.0)
    assert delays["code_delay_ps"] == pytest.approx(logic["ref_to_c"] + 24.0 - settle.tree_ps(corner))
    with pytest.raises(loop.LoopError):
        loop.wrapper_delays(corner, banks, {"fb_delay_n16_ps": 900.0, "prescaler_delay_ps": 20.0})


def test_step_follows_the_models_phase_error():
    say("step: the pace after the step follows the model's phase error, cycle by cycle")
    _, _, parameters = stand_in()
    follow, peak = loop.step_follow(replace(parameters, reference=replace(parameters.reference, step=0.0)), 60)
    assert peak > 300.0
    assert len(follow) >= loop.STEP_CYCLES
    assert max(abs(value) for value in follow) == pytest.approx(peak)

    # Pace each edge from the step about its own lag, the edges before as usual
    edges = 1000.0 + 4000.0 * np.arange(4)
    periods = np.full(4, 4000.0)
    points = settle.pace_pwl(edges, periods, step_edge=2, follow=(600.0, -700.0), lag_ps=80.0)
    times = np.array([float(line.split()[1]) for line in points.splitlines()[1:]]) * 1e12
    for edge, lag in ((edges[2], 600.0), (edges[3], -700.0)):
        near = times[(times > edge + lag - settle.PACE_FOLLOW_PS - 1.0) & (times < edge + lag + settle.PACE_FOLLOW_PS + 1.0)]
        assert near.size >= 2 * settle.PACE_FOLLOW_PS / settle.PACE_PS - 2
    assert not np.any((times > edges[1] + 400.0) & (times < edges[1] + 1500.0))


@pytest.mark.parametrize("index", [95, 100, 110, 118])
def test_state_from_the_wrappers_log_is_the_models(index):
    say(f"step: the state read from a wrapper's log of a model run at run cycle {index} is the model's own")
    _, _, parameters = stand_in()
    model = simulate(parameters)
    _, _, instants = wrapper_record(parameters, model, {})
    instant = instants[index]
    assert clear_of_counts(parameters, model, instant), "pick a cycle clear of the prescaler's edges"
    captured = simulate(parameters, capture=(index + 1, instant)).state
    record, log, _ = wrapper_record(parameters, model, {index: captured})

    state = loop.run_state(record, log, parameters, index, LAG_PS)
    assert state.cycle == captured.cycle and state.time_ps == pytest.approx(instant, abs=1e-6)
    for name in ("integrator", "gear", "sign", "base", "fraction", "clear"):
        assert getattr(state.output, name) == getattr(captured.output, name), name
    for name in ("filter_cycle", "early", "dither_base", "dither_fraction", "dither_accumulator", "dither_fine",
                 "count", "fine", "p"):
        assert getattr(state, name) == getattr(captured, name), name
    assert state.dither_sync1 ^ state.output.handover == captured.dither_sync1 ^ captured.output.handover
    assert state.dither_sync2 ^ state.output.handover == captured.dither_sync2 ^ captured.output.handover
    assert state.dco_phases[-1] == pytest.approx(model.dco.phase(instant), abs=2e-4)

    # Run on from the state as the model does
    again = simulate(parameters, start=state)
    following = slice(index + 1, index + 101)
    assert np.array_equal(again.early[:100], model.early[following])
    assert np.max(np.abs(again.phase_error_ps[:100] - model.phase_error_ps[following])) < 0.1


def test_state_refuses_a_log_that_disagrees():
    say("step: a taken word or an edge count the log cannot hold fails")
    _, _, parameters = stand_in()
    model = simulate(parameters)
    index = 100
    _, _, instants = wrapper_record(parameters, model, {})
    captured = simulate(parameters, capture=(index + 1, instants[index])).state
    record, log, _ = wrapper_record(parameters, model, {index: captured})
    record["state"]["word_fraction"][index] = (captured.dither_fraction + 1) % 64
    with pytest.raises(loop.LoopError):
        loop.run_state(record, log, parameters, index, LAG_PS)
    record, log, _ = wrapper_record(parameters, model, {index: captured})
    record["state"]["dco_edges"][index] += 1
    with pytest.raises(loop.LoopError):
        loop.run_state(record, log, parameters, index, LAG_PS)
