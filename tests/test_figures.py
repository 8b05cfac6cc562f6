"""Bench figures from synthetic sweeps and waveforms"""

import numpy as np
import pytest

from menflat import loop, measure, spice, tank, tuning


def linear_sweep(kvco_by_code, top=5.35e9, step=45e6):
    sweep = tank.Sweep()
    for code, kvco in kvco_by_code.items():
        for tune in tuning.TUNES:
            sweep.frequency[(code, tune)] = top - step * code + kvco * (tune - 0.6)
    return sweep


def test_tuning_figures_known_bank():
    sweep = linear_sweep({code: 200e6 + 2e6 * code for code in range(16)})
    values, kvco = tuning.figures(sweep)
    assert values["kvco_ratio"] == pytest.approx(230 / 200)
    assert values["fmax_ghz"] == pytest.approx((5.35e9 + 200e6 * 0.3) / 1e9)
    assert values["fmin_ghz"] == pytest.approx((5.35e9 - 15 * 45e6 - 230e6 * 0.3) / 1e9)
    assert kvco[3] == pytest.approx(206e6)
    assert values["divide_errors"] == 0


def test_tuning_ratio_either_order():
    rising = tuning.figures(linear_sweep({code: 200e6 + 2e6 * code for code in range(16)}))[0]
    falling = tuning.figures(linear_sweep({code: 230e6 - 2e6 * code for code in range(16)}))[0]
    assert rising["kvco_ratio"] == pytest.approx(falling["kvco_ratio"])


def test_tuning_overlap_sees_a_gap():
    sweep = linear_sweep({code: 100e6 for code in range(16)}, step=80e6)
    values, _ = tuning.figures(sweep)
    assert values["overlap_mhz"] == pytest.approx(-20.0)


def test_tuning_counts_divider_errors():
    sweep = linear_sweep({code: 200e6 for code in range(16)})
    sweep.divide_errors = [(0, 0.3, [31]), (5, 0.9, [33, 32])]
    assert tuning.figures(sweep)[0]["divide_errors"] == 2


def square(time, edges, width):
    """1 from each edge for width, else 0."""
    edges = np.asarray(edges)
    index = np.searchsorted(edges, time, side="right") - 1
    since = time - edges[np.clip(index, 0, None)]
    return np.where((index >= 0) & (since < width), 1.0, 0.0)


def closed_loop(errors, tune, cycles=120, volts=1.2, current=8e-3, reference=None, feedback=None, width=0.5):
    """Reference edges from FIRST_REFERENCE, each after the first answered by a feedback edge late by errors[k].

    The first edge is the one that releases the dividers, as in the loop decks. tune(time) - vreg."""
    period = loop.PERIOD
    if reference is None:
        reference = loop.FIRST_REFERENCE + np.arange(cycles + 1) * period
    if feedback is None:
        feedback = reference[1:] + np.asarray(errors)
    time = np.arange(0, reference[-1] + period / 2, 2e-12)
    vreg = np.full_like(time, 1.0)
    return {"time": time, "v(ref)": volts * square(time, reference, period / 2),
            "v(fb)": square(time, feedback, width * period),
            "v(xpll.tune)": vreg + tune(time), "v(xpll.vreg)": vreg, "v(xpll.vclk)": np.full_like(time, 1.0),
            "i(vsupply)": np.full_like(time, -current)}


def flat(time):
    return np.full_like(time, -0.4)


def test_settling_figures_of_a_known_loop():
    errors = 1.2e-9 * np.exp(-np.arange(120) / 40)
    values, _, settled = loop.settling_figures(closed_loop(errors, flat), 1.2, 120)
    assert values["initial_error_ps"] == pytest.approx(1200, abs=2.5)
    assert values["lock_error_pct"] == pytest.approx(100 * np.exp(-104 / 40), abs=0.2)
    assert settled == pytest.approx(-0.4)


def test_settling_keeps_the_sign_of_a_large_error():
    errors = 4e-9 * np.exp(-np.arange(120) / 10)
    values, _, _ = loop.settling_figures(closed_loop(errors, flat), 1.2, 120)
    assert values["initial_error_ps"] == pytest.approx(4000, abs=2.5)


def test_settling_fails_on_a_stalled_divider():
    errors = 1.2e-9 * np.exp(-np.arange(120) / 10)
    reference = loop.FIRST_REFERENCE + np.arange(121) * loop.PERIOD
    data = closed_loop(errors, flat, reference=reference, feedback=(reference[1:] + errors)[:100])
    with pytest.raises(measure.MeasureError):
        loop.settling_figures(data, 1.2, 120)


def test_settling_fails_on_a_small_start():
    errors = 40e-12 * np.exp(-np.arange(120) / 10)
    with pytest.raises(measure.MeasureError):
        loop.settling_figures(closed_loop(errors, flat), 1.2, 120)


def test_settling_sees_ringing_at_the_end():
    errors = np.concatenate([[1e-9], 10e-12 * np.arange(1, 120) / 119 * (-1) ** np.arange(1, 120)])
    values, _, _ = loop.settling_figures(closed_loop(errors, flat), 1.2, 120)
    assert values["lock_error_pct"] == pytest.approx(1.0, rel=0.01)


def stepped(tune_after, kvco=200e6, cycles=13, extra_edge=False, overshoot=False):
    period = loop.PERIOD
    reference = loop.FIRST_REFERENCE + np.arange(cycles + 1) * period
    reference[loop.STEP_EDGE:] += loop.PHASE_STEP
    feedback = loop.FIRST_REFERENCE + np.arange(cycles + 1) * period + 3e-12
    if extra_edge:
        feedback = np.sort(np.append(feedback, feedback[-3] + period / 2))
    step_time = reference[loop.STEP_EDGE]

    # Both runs share a start transient; the stepped one moves by tune_after.
    def start(time):
        return -0.4 - 0.2 * np.exp(-time / (3 * period)) + 0.03 * np.clip(time / (13 * period), 0, 1)

    def tune(time):
        moved = tune_after * np.clip((time - step_time) / (5 * period), 0, 1)
        if overshoot:
            # The integrator brings tune back past its start by the 20th cycle after the step.
            moved = moved - 2 * tune_after * np.clip((time - step_time - 12 * period) / (8 * period), 0, 1)
        return start(time) + moved

    data = closed_loop(None, tune, reference=reference, feedback=feedback, width=0.25)
    twin = closed_loop(None, start, reference=reference, feedback=feedback, width=0.25)
    return loop.step_figures(data, twin, 1.2, cycles, kvco)[0]


def test_step_correction_sign():
    # The reference steps late, so feedback is early and the oscillator must slow down.
    assert stepped(-5e-3)["correction_sign"] == 1
    assert stepped(5e-3)["correction_sign"] == 0
    assert stepped(5e-3, kvco=-200e6)["correction_sign"] == 1
    assert stepped(-100e-9)["correction_sign"] == 0
    assert stepped(-5e-3)["tune_moved_mv"] == pytest.approx(-5, rel=0.01)


def test_step_correction_before_the_loop_brings_tune_back():
    values = stepped(-5e-3, cycles=40, overshoot=True)
    assert values["correction_sign"] == 1
    assert values["tune_moved_mv"] == pytest.approx(-5, rel=0.01)
    with pytest.raises(measure.MeasureError):
        stepped(-5e-3, cycles=11)


def test_step_count_and_power():
    values = stepped(-5e-3)
    assert values["count_error"] == 0
    assert values["power_mw"] == pytest.approx(9.6, rel=1e-3)
    assert stepped(-5e-3, extra_edge=True)["count_error"] == 1


def test_whole_figures_correction_from_the_initial_error():
    errors = 1.2e-9 * np.exp(-np.arange(120) / 40)

    def rising(time):
        return -0.4 + 0.01 * np.clip((time - loop.FIRST_REFERENCE) / (3 * loop.PERIOD), 0, 1)

    def falling(time):
        return -0.4 - 0.01 * np.clip((time - loop.FIRST_REFERENCE) / (3 * loop.PERIOD), 0, 1)

    values, _, failure = loop.whole_figures(closed_loop(errors, rising), 1.2, 120, 200e6)
    assert values["correction_sign"] == 1 and failure is None
    assert values["lock_error_pct"] == pytest.approx(100 * np.exp(-104 / 40), abs=0.2)
    assert loop.whole_figures(closed_loop(errors, falling), 1.2, 120, 200e6)[0]["correction_sign"] == 0
    assert loop.whole_figures(closed_loop(errors, falling), 1.2, 120, -200e6)[0]["correction_sign"] == 1
    assert loop.whole_figures(closed_loop(errors, flat), 1.2, 120, 200e6)[0]["correction_sign"] == 0


def test_whole_figures_report_a_stalled_divider():
    errors = 1.2e-9 * np.exp(-np.arange(120) / 10)
    reference = loop.FIRST_REFERENCE + np.arange(121) * loop.PERIOD
    data = closed_loop(errors, flat, reference=reference, feedback=(reference[1:] + errors)[:100])
    values, _, failure = loop.whole_figures(data, 1.2, 120, 200e6)
    assert "no feedback edge" in failure
    assert "lock_error_pct" not in values
    assert values["count_error"] == -10


def test_loop_figures_fail_without_feedback():
    data = closed_loop(np.zeros(120), flat)
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        loop.settling_figures(data, 1.2, 120)
    assert loop.step_figures(data, data, 1.2, 120, 200e6)[0]["count_error"] == -10


def test_settling_top_replaces_the_oscillator_and_dividers(tmp_path):
    path = loop.settling_top(tmp_path, {"release": 10.3e-9, "delay": 0.9e-9})
    text = path.read_text()
    cells = [line.split()[-1] for line in text.splitlines() if line.startswith("x") and "=" not in line.split()[-1]]
    assert sorted(set(cells)) == sorted(loop.KEPT_CELLS)
    assert "xoscdiv tune vreg vclk itail icml fb vss oscdiv" in text
    assert ".subckt menflat_settling" in text


def test_fit_table_rises_with_tune():
    sweep = tank.Sweep()
    for tune in loop.FIT_TUNES:
        sweep.frequency[(8, tune)] = 4.9e9 + 0.2e9 * tune
        sweep.supply[(8, tune)] = (1.0, 5e-3, 2e-3)
    parameters = loop.fit(sweep, 8)
    assert parameters["x0"] == pytest.approx(-1.0)
    assert parameters["f8"] == pytest.approx(4.9e9 + 0.24e9)
    assert parameters["ireg"] == pytest.approx(5e-3)


def test_tuning_fails_on_a_band_of_negative_kvco():
    kvco = {code: 200e6 for code in range(16)}
    kvco[9] = -200e6
    with pytest.raises(measure.MeasureError):
        tuning.figures(linear_sweep(kvco))


def tiny_deck(control):
    return "\n".join(["* tiny deck", "v1 a 0 1", "r1 a b 1k", "c1 b 0 1p", control, ".end"])


def test_missing_ic_node_is_an_error(tmp_path):
    assert spice.ERROR.search("Warning : IC on non-existent node - nothere, ignored")
    deck = tiny_deck(".ic v(nothere)=0.5\n.control\ntran 1n 10n\nquit\n.endc")
    with pytest.raises(spice.SimulationError, match="IC on non-existent node"):
        spice.run(deck, tmp_path, "missing")


def test_old_tables_are_deleted_before_a_run(tmp_path):
    stale = tmp_path / "table.txt"
    stale.write_text("time v(b)\n0 0\n1e-9 1\n2e-9 1\n")
    # The deck quits before it writes its table.
    deck = tiny_deck(".control\nset wr_singlescale\nset wr_vecnames\ntran 1n 10n\nquit\nwrdata table.txt v(b)\n.endc")
    spice.run(deck, tmp_path, "stale")
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_table(stale, ["v(b)"])


def test_crossing_corners_are_found():
    assert spice.corner("slow_cold")["temp"] == -40
    assert spice.corner("fast_hot_low")["vdd"] == 1.14
    with pytest.raises(spice.SimulationError):
        spice.corner("nokit")


def test_standin_gives_fb_from_its_table(tmp_path):
    # tune - vreg = -0.5 V on a table of 5 GHz + 200 MHz/V gives 4.9 GHz, so fb every 32 / 4.9 GHz after 2.5 ns.
    table = " ".join(f"x{index}={x:g} f{index}={5e9 + 200e6 * x:g}" for index, x in enumerate(np.linspace(-1, 0.6, 9)))
    body = f"""
.include "{loop.STANDIN}"
vreg vreg 0 1.0
vclk vclk 0 1.0
vtune tune 0 0.5
xstandin tune vreg vclk itail icml fb 0 oscdiv release=2n delay=0.5n target=5e9 ireg=1m iclk=1m {table}
rtail vclk itail 20k
rcml vclk icml 20k
cfb fb 0 5f
.control
set wr_singlescale
set wr_vecnames
tran 2p 30n 0 20p
wrdata fb.txt v(fb)
quit
.endc
"""
    deck = "\n".join(["* oscillator stand-in", *spice.header_lines("typical"), body, ".end"])
    spice.run(deck, tmp_path, "standin")
    data = measure.read_table(tmp_path / "fb.txt", ["v(fb)"], until=30e-9)
    edges = measure.crossings(data["time"], data["v(fb)"], 0.5)
    assert len(edges) == 5
    assert edges[0] == pytest.approx(2.5e-9, abs=5e-12)
    assert np.allclose(np.diff(edges), 32 / 4.9e9, atol=1e-12)


def step_pair(response, twin_errors, missing=False):
    """Stepped and twin runs whose first reference edge follows the release, as in the transistor runs."""
    period = loop.PERIOD
    first = loop.FIRST_REFERENCE + loop.RELEASE_AFTER + 0.5e-9
    steady = first + np.arange(14) * period
    stepped = steady + np.where(np.arange(14) >= loop.STEP_EDGE, loop.PHASE_STEP, 0.0)
    twin_feedback = steady + twin_errors
    # The stepped run's feedback moves by response less the step from the stepped edge on.
    moved = np.concatenate([np.zeros(loop.STEP_EDGE), np.asarray(response) + loop.PHASE_STEP])
    feedback = twin_feedback + moved
    if missing:
        feedback = feedback[:-2]
    data = closed_loop(None, flat, reference=stepped, feedback=feedback, width=0.25)
    twin = closed_loop(None, flat, reference=steady, feedback=twin_feedback, width=0.25)
    return data, twin


def test_step_response_of_a_known_loop():
    response = -150e-12 * np.exp(-np.arange(10) / 4)
    twin_errors = 40e-12 - 3e-12 * np.arange(14)
    data, twin = step_pair(response, twin_errors)
    found = loop.step_response(data, twin, 1.2)
    assert len(found) == 10
    assert found == pytest.approx(response, abs=3e-12)  # edges on a 2 ps grid
    # the runs swapped give the response with its sign turned
    assert loop.step_response(twin, data, 1.2) == pytest.approx(-response, abs=3e-12)


def test_step_response_fails_on_a_missing_feedback_edge():
    data, twin = step_pair(-150e-12 * np.ones(10), np.zeros(14), missing=True)
    with pytest.raises(measure.MeasureError):
        loop.step_response(data, twin, 1.2)
    with pytest.raises(measure.MeasureError):
        loop.step_response(twin, data, 1.2)


def test_corner_params_take_the_band_row_from_the_sweep(tmp_path, monkeypatch):
    from menflat import model
    nominal = model.read_params(loop.NOMINAL)
    monkeypatch.setattr(loop.blocks, "pump_table", lambda folder: (nominal["icp_up"], nominal["icp_dn"]))
    monkeypatch.setattr(loop.blocks, "filter_fit", lambda folder: {"filter_r": 9e3})
    sweep = tank.Sweep()
    for tune in loop.FIT_TUNES:
        sweep.frequency[(5, tune)] = 5.0e9 + 250e6 * (tune - 0.6) - 40e6 * (tune - 0.6) ** 2
    params = model.read_params(loop.corner_params(tmp_path, sweep, 5, 0.987))
    assert model.frequency_at(params, 5, 0.7) == pytest.approx(5.0e9 + 25e6 - 0.4e6, abs=1e3)
    assert model.kvco_at(params, 5, 0.6) == pytest.approx(250e6, rel=1e-3)
    assert params["tank_hz"][(4, 6)] == nominal["tank_hz"][(4, 6)]
    assert params["filter_r"] == 9e3 and params["vreg"] == pytest.approx(0.987)


def test_worse_figures_over_references():
    low = {"lock_error_pct": 0.4, "count_error": 0, "correction_sign": 1, "power_mw": 13.0, "model_error_pct": 4.0,
           "twin_drift_ps": 1.2}
    high = {"lock_error_pct": 1.7, "count_error": -1, "correction_sign": 0, "power_mw": 13.4, "model_error_pct": 10.0,
            "twin_drift_ps": -3.4}
    for first, second in ((low, high), (high, low)):
        worse, missing = loop.worse_figures({155.52e6: first, 156.25e6: second})
        assert not missing
        assert {name: value for name, (value, _) in worse.items()} == high
        assert worse["lock_error_pct"][1] == (155.52e6 if first is high else 156.25e6)


def test_worse_figures_needs_every_reference():
    worse, missing = loop.worse_figures({155.52e6: {"lock_error_pct": 0.4}, 156.25e6: {"lock_error_pct": 0.5, "power_mw": 13.0}})
    assert worse == {"lock_error_pct": (0.5, 156.25e6)}
    assert missing["power_mw"] == [155.52e6]
    assert missing["count_error"] == [155.52e6, 156.25e6]
