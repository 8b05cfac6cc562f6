"""Model bench: parameter file, fits, linear loop, supply jitter and the model runs"""

import math

import numpy as np
import pytest

from menflat import fit, model


def nominal_params(kvco=200e6, icp=400e-6):
    """Straight tank lines with a known slope, 40 MHz between bands, and flat pump currents."""
    params = {"tank_hz": {}, "icp_up": {}, "icp_dn": {}, "tail_share": {}, "tail_shift": {}}
    for code in range(16):
        for step, tune in enumerate(model.TUNES):
            params["tank_hz"][(code, step)] = 5.30e9 - 40e6 * code + kvco * (tune - 0.6)
    for trim in range(4):
        for step in range(13):
            params["icp_up"][(trim, step)] = icp * 1.19 ** (trim - 1)
            params["icp_dn"][(trim, step)] = icp * 1.19 ** (trim - 1)
    params.update(filter_r=8.4e3, filter_c1=28e-12, filter_c2=1.4e-12, pfd_reset=150e-12, wide_threshold=0.5e-9,
                  fb_delay=600e-12, tap_delay=500e-12, cp_enable=50e-9, ldo_start=1e-6, bias_start=0.5e-6,
                  vclamp=0.6, vreg=1.0, tail_tau=2.5e-6)
    params["tail_share"] = {(0, k): 1.0 for k in range(fit.TAIL_TABLE_POINTS)}
    params["tail_shift"] = {(0, k): 300e6 * (1 - share) for k, share in enumerate(fit.TAIL_SHARES)}
    return params


# Parameter file
def test_params_round_trip(tmp_path):
    print("writing and reading a parameter file")
    path = tmp_path / "params.txt"
    params = nominal_params()
    model.write_params(path, params, ["fitted by a test at corner typical"])
    assert path.read_text().startswith("# fitted by a test at corner typical")
    back = model.read_params(path)
    assert back["tank_hz"][(3, 6)] == pytest.approx(5.30e9 - 120e6)
    assert back["filter_c1"] == pytest.approx(28e-12)


def test_params_missing_entry_fails(tmp_path):
    print("a parameter file with a table entry cut fails")
    path = tmp_path / "params.txt"
    model.write_params(path, nominal_params(), ["test"])
    lines = [line for line in path.read_text().splitlines() if not line.startswith("icp_dn 3 12 ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="icp_dn"):
        model.read_params(path)


def test_params_garbled_line_fails(tmp_path):
    print("a garbled line or a missing file fails")
    path = tmp_path / "params.txt"
    model.write_params(path, nominal_params(), ["test"])
    path.write_text(path.read_text().replace("filter_r 0 0 8400", "filter_r 0 0 8.4k"))
    with pytest.raises(model.ModelError, match="NAME I J VALUE"):
        model.read_params(path)
    with pytest.raises(model.ModelError, match="missing"):
        model.read_params(tmp_path / "none.txt")


def test_params_scalar_needs_zero_indices(tmp_path):
    path = tmp_path / "params.txt"
    model.write_params(path, nominal_params(), ["test"])
    path.write_text(path.read_text().replace("vreg 0 0 1", "vreg 1 0 1"))
    with pytest.raises(model.ModelError, match="0 0"):
        model.read_params(path)


# Linear loop
def test_loop_matches_the_plan():
    print("200 MHz/V, 400 uA, 8.4 k, 28 p, 1.4 p give 4.7 MHz and 1.3 dB")
    edge, peaking = model.bandwidth(200e6, 400e-6, 8.4e3, 28e-12, 1.4e-12)
    assert edge == pytest.approx(4.70e6, rel=0.01)
    assert peaking == pytest.approx(1.32, abs=0.02)


def test_bandwidth_grows_with_gain():
    print("doubling Kvco raises the bandwidth, halving it lowers it")
    nominal, _ = model.bandwidth(200e6, 400e-6, 8.4e3, 28e-12, 1.4e-12)
    double, _ = model.bandwidth(400e6, 400e-6, 8.4e3, 28e-12, 1.4e-12)
    half, _ = model.bandwidth(100e6, 400e-6, 8.4e3, 28e-12, 1.4e-12)
    assert double > 1.4 * nominal and half < nominal / 1.4


def test_closed_loop_is_one_at_low_frequency():
    h = model.closed_loop(np.array([1e3, 1e9]), 200e6, 400e-6, 8.4e3, 28e-12, 1.4e-12)
    assert abs(h[0]) == pytest.approx(1, abs=1e-3)
    assert abs(h[1]) < 0.01


def test_negative_kvco_fails():
    with pytest.raises(model.ModelError):
        model.bandwidth(-200e6, 400e-6, 8.4e3, 28e-12, 1.4e-12)


def test_bandwidth_figures_pick_each_worst_in_both_orders():
    print("the smallest and largest bandwidth and the largest peaking, in either order")
    low = {"case": "low", "bw": 3.6e6, "peaking": 1.9}
    high = {"case": "high", "bw": 6.0e6, "peaking": 0.9}
    for found in ([low, high], [high, low]):
        figures = model.bandwidth_figures(found)
        assert figures["bw_min_mhz"][0] == pytest.approx(3.6) and figures["bw_min_mhz"][1] is low
        assert figures["bw_max_mhz"][0] == pytest.approx(6.0) and figures["bw_max_mhz"][1] is high
        assert figures["peaking_db"][0] == pytest.approx(1.9)


# Tank table and calibration
def test_kvco_and_lock_tune_from_the_table():
    params = nominal_params()
    assert model.kvco_at(params, 5, 0.45) == pytest.approx(200e6, rel=1e-6)
    target = 5.30e9 - 200e6 + 200e6 * (0.7 - 0.6)
    assert model.lock_tune(params, 5, target) == pytest.approx(0.7, abs=1e-6)
    assert model.lock_tune(params, 5, 6e9) is None


def test_lock_tune_ignores_the_falling_end():
    print("a curve that rises then falls gives the rising crossing")
    params = nominal_params()
    for step, tune in enumerate(model.TUNES):
        params["tank_hz"][(0, step)] = 5.0e9 + 100e6 * (1 - (tune - 1.0) ** 2)
    tune = model.lock_tune(params, 0, 5.0e9 + 100e6 * 0.75)
    assert tune == pytest.approx(0.5, abs=0.01)


def test_calibration_finds_the_band_above_threshold():
    print("the search keeps the lowest band whose count is at least 510")
    params = nominal_params()
    reference = 156.25e6
    code, final = model.calibrate(params, reference)
    threshold = 510 / 16 * reference
    frequencies = [model.frequency_at(params, c, 0.6) for c in range(16)]
    expected = max(c for c in range(16) if frequencies[c] >= threshold)
    assert code == expected and final >= 510
    assert frequencies[code + 1] < threshold


def test_count_is_both_edges_of_the_tap():
    assert model.count(32 * 156.25e6, 156.25e6) == 512
    assert model.count(32 * 156.25e6 - 10e6, 156.25e6) == 510


def test_best_trim_centres_the_window_in_both_orders():
    print("the code whose bandwidths sit deepest in 3.5 to 6.5 MHz wins, whatever the order")
    sets = {0: [[{"bw": 3.6e6}, {"bw": 4.0e6}]], 1: [[{"bw": 4.3e6}, {"bw": 5.1e6}]], 2: [[{"bw": 5.2e6}, {"bw": 6.4e6}]]}
    assert model.best_trim(sets)[0] == 1
    assert model.best_trim(dict(reversed(list(sets.items()))))[0] == 1


# Supply jitter
def jitter_fits(fabric_vclk=2.0e-12, fb_vclk=2.0e-12):
    frequencies = np.geomspace(0.5e6, 100e6, 30)
    return {"filter_r": 8.4e3, "filter_c1": 28e-12, "filter_c2": 1.4e-12, "rejection_hz": frequencies,
            "rejection_osc": np.full(30, 10 ** (-30 / 20)), "rejection_clk": np.full(30, 10 ** (-32 / 20)),
            "fabric_per_mv_vclk": fabric_vclk, "fb_per_mv_vclk": fb_vclk, "fabric_per_mv_vreg": 0.0,
            "fb_per_mv_vreg": 0.0, "fabric_per_mv_vdd": 0.07e-12, "fb_per_mv_vdd": 0.0, "pushing": 0.0,
            "fabric_pattern": 0.0}


CASE = {"kvco": 200e6, "icp": 400e-6, "frequency": 5e9, "case": "test"}


def test_supply_jitter_known_terms():
    print("the raw-rail stage gives 10 mV times its ps/mV; equal paths cancel inside the bandwidth")
    terms = model.supply_jitter(10e3 * 100, jitter_fits(), CASE)
    assert terms["vdd_paths"] == pytest.approx(0.7e-12, rel=1e-6)
    low = model.supply_jitter(0.6e6, jitter_fits(), CASE)["vclk_paths"]
    high = model.supply_jitter(50e6, jitter_fits(), CASE)["vclk_paths"]
    ceiling = 10 * 10 ** (-32 / 20) * 2.0e-12
    gain = model.closed_loop(0.6e6, 200e6, 400e-6, 8.4e3, 28e-12, 1.4e-12)
    assert low == pytest.approx(ceiling * abs(1 - gain), rel=1e-6)
    assert low < 0.2 * ceiling
    assert high == pytest.approx(ceiling, rel=0.05)


def test_supply_jitter_fabric_alone_is_not_filtered():
    terms = model.supply_jitter(1e6, jitter_fits(fb_vclk=0.0), CASE)
    assert terms["vclk_paths"] == pytest.approx(10 * 10 ** (-32 / 20) * 2.0e-12, rel=1e-6)


def test_pushing_term_known_answer():
    print("20 MHz/V behind 30 dB at 50 MHz, far above the loop, is 2·P·5 mV·A/(2π·f·f0)")
    fits = jitter_fits(0.0, 0.0)
    fits.update(pushing=20e6, fabric_per_mv_vdd=0.0)
    value = model.supply_jitter(50e6, fits, CASE)["pushing"]
    expected = 2 * 20e6 * 5e-3 * 10 ** (-30 / 20) / (2 * math.pi * 50e6 * 5e9)
    assert value == pytest.approx(expected, rel=0.03)


def test_jitter_sweep_takes_the_worst_case_in_both_orders():
    weak = dict(CASE, case="weak")
    strong = dict(CASE, case="strong", kvco=400e6)
    fits = jitter_fits(fabric_vclk=2.0e-12, fb_vclk=2.0e-12)
    first = model.jitter_sweep(fits, [weak, strong])
    second = model.jitter_sweep(fits, [strong, weak])
    assert first[0] == pytest.approx(second[0]) and first[2]["case"] == second[2]["case"]


def test_rejection_outside_the_table_fails():
    with pytest.raises(fit.FitError):
        fit.rejection_at(200e6, np.array([1e6, 100e6]), np.array([0.03, 0.1]))


# Fits
def test_filter_fit_known_answer():
    print("R, C1 and C2 come back from a synthetic admittance")
    frequency = np.geomspace(1e3, 1e10, 71)
    admittance = fit.filter_admittance(frequency, 9.0e3, 30e-12, 1.3e-12)
    found = fit.fit_filter(frequency, admittance)
    assert found["filter_r"] == pytest.approx(9.0e3, rel=0.01)
    assert found["filter_c1"] == pytest.approx(30e-12, rel=0.01)
    assert found["filter_c2"] == pytest.approx(1.3e-12, rel=0.01)


def test_filter_fit_rejects_a_resistor():
    frequency = np.geomspace(1e3, 1e10, 71)
    with pytest.raises(fit.FitError):
        fit.fit_filter(frequency, np.full(71, 1e-3 + 0j))


def test_pfd_figures_known_answer_both_sides():
    print("reset delay from aligned edges, threshold between quiet and flagged widths on each side")
    rows = [(0.0, 150e-12, 152e-12, False)]
    for offset in (0.1, 0.2, 0.3, 0.4, 0.5):
        width = offset * 1e-9 + 150e-12
        rows.append((offset, width, 150e-12, width > 0.58e-9))
        rows.append((-offset, 150e-12, width, width > 0.48e-9))
    figures = fit.pfd_figures(rows)
    assert figures["pfd_reset"] == pytest.approx(150.5e-12, rel=1e-3)
    assert figures["wide_up"] == pytest.approx(0.6e-9, rel=1e-3)
    assert figures["wide_dn"] == pytest.approx(0.5e-9, rel=1e-3)
    assert figures["wide_threshold"] == pytest.approx(0.5e-9, rel=1e-3)
    mirrored = fit.pfd_figures([(-offset, down, up, flag) for offset, up, down, flag in rows])
    assert mirrored["wide_up"] == pytest.approx(0.5e-9, rel=1e-3)
    assert mirrored["wide_threshold"] == pytest.approx(0.5e-9, rel=1e-3)


def test_pfd_figures_never_flagged_fails():
    rows = [(0.0, 150e-12, 150e-12, False), (0.5, 650e-12, 150e-12, False), (-0.5, 150e-12, 650e-12, True)]
    with pytest.raises(fit.FitError, match="up"):
        fit.pfd_figures(rows)


def test_settle_time_known_answer_and_unsettled_fails():
    time = np.linspace(0, 4e-6, 4001)
    value = np.where(time < 1.1e-6, 0.0, 1.0 - np.exp(-(time - 1.1e-6) / 100e-9))
    found = fit.settle_time(time, value, 0.02, 1e-6)
    assert found == pytest.approx(0.1e-6 + 100e-9 * math.log(50), rel=0.01)
    with pytest.raises(fit.FitError):
        fit.settle_time(time, time, 0.02, 1e-6)


def test_walk_back_follows_the_launching_edges():
    print("an fb edge walks back through two stages to the rising oscillator crossing before it")
    period = 200e-12
    oscillator = np.arange(0, 40) * period / 2
    rising = np.arange(40) % 2 == 0
    edges = {("outp", "outn"): (oscillator, rising),
             "div2": (np.array([0.25e-9, 0.65e-9, 1.05e-9]), np.array([True, False, True])),
             "fb": (np.array([1.12e-9]), np.array([True]))}
    sources = {"div2": ("outp", "outn"), "fb": ("div2",)}
    origin = fit.walk_back(1.12e-9, "fb", sources, edges, ("outp", "outn"))
    assert origin == pytest.approx(1.0e-9)
    with pytest.raises(fit.FitError):
        fit.walk_back(1.12e-9, "tap", sources, edges, ("outp", "outn"))


def test_walk_back_takes_the_rising_clock_of_a_slow_tspc():
    print("a tspc output 195 ps after its rising clock walks back past the falling clock 5 ps before it")
    period = 200e-12
    oscillator = np.arange(0, 40) * period / 2
    rising = np.arange(40) % 2 == 0
    edges = {("outp", "outn"): (oscillator, rising),
             "div2": (np.array([0.25e-9, 0.44e-9, 0.65e-9]), np.array([True, False, True])),
             "div4": (np.array([0.445e-9]), np.array([True]))}
    sources = {"div2": ("outp", "outn"), "div4": ("div2",)}
    origin = fit.walk_back(0.445e-9, "div4", sources, edges, ("outp", "outn"), frozenset({"div2"}))
    assert origin == pytest.approx(0.2e-9)
    assert fit.walk_back(0.445e-9, "div4", sources, edges, ("outp", "outn")) == pytest.approx(0.4e-9)
    edges["div2"] = (np.array([0.45e-9]), np.array([False]))
    with pytest.raises(fit.FitError):
        fit.walk_back(0.5e-9, "div4", sources, edges, ("outp", "outn"), frozenset({"div2"}))


def test_walk_back_takes_the_falling_crossing_into_fabbuf():
    print("a ck edge 212 ps after the falling div2 crossing walks back past the rising crossing 12 ps before it")
    period = 200e-12
    oscillator = np.arange(0, 40) * period / 2
    rising = np.arange(40) % 2 == 0
    pair = ("div2p", "div2n")
    edges = {("outp", "outn"): (oscillator, rising),
             pair: (np.array([0.25e-9, 0.45e-9, 0.65e-9]), np.array([True, False, True])),
             "ck": (np.array([0.662e-9]), np.array([True]))}
    sources = {"div2p": ("outp", "outn"), "ck": pair}
    origin = fit.walk_back(0.662e-9, "ck", sources, edges, ("outp", "outn"), inverted=frozenset({pair}))
    assert origin == pytest.approx(0.4e-9)
    assert fit.walk_back(0.662e-9, "ck", sources, edges, ("outp", "outn")) == pytest.approx(0.6e-9)
    edges[pair] = (np.array([0.65e-9]), np.array([True]))
    with pytest.raises(fit.FitError):
        fit.walk_back(0.662e-9, "ck", sources, edges, ("outp", "outn"), inverted=frozenset({pair}))


def test_inverted_nets_are_the_fabbuf_inputs():
    instances = [("xcmldiv", "cmldiv", {"inp": "outp", "inn": "outn", "outp": "div2p", "outn": "div2n"}),
                 ("xfabbuf", "fabbuf", {"inp": "div2p", "inn": "div2n", "ck": "div2"}),
                 ("xtspc1", "tspc", {"ck": "div2", "q": "div4", "qb": "div4b"})]
    assert fit.inverted_nets(instances) == frozenset({("div2p", "div2n")})


def test_clock_nets_are_the_tspc_clocks():
    instances = [("xcmldiv", "cmldiv", {"inp": "outp", "inn": "outn", "outp": "div2p", "outn": "div2n"}),
                 ("xtspc1", "tspc", {"ck": "div2", "q": "div4", "qb": "div4b"}),
                 ("xtspc2", "tspc", {"ck": "div4b", "q": "div8", "qb": "div8b"})]
    assert fit.clock_nets(instances) == frozenset({"div2", "div4b"})


def test_read_sweep_rejects_a_short_table(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep i(vtune)\n 0 1e-4\n 0.1 1e-4\n")
    with pytest.raises(fit.FitError):
        fit.read_sweep(path, "i(vtune)")
    with pytest.raises(fit.FitError):
        fit.read_sweep(tmp_path / "none.txt", "i(vtune)")


def test_read_levels_needs_one_line():
    assert fit.read_levels("level vreg 1.0 vclk 0.99 vref 0.6 vclamp 0.6\n")["vclk"] == pytest.approx(0.99)
    with pytest.raises(fit.FitError):
        fit.read_levels("nothing here\n")


# Model runs, through a stand-in for the runner
def stand_in_runner(relock_by_phase=None, missing=None):
    calls = []

    def run(params, scenario, folder, **options):
        calls.append((scenario, options))
        if scenario == "cold_start":
            result = {"cold_start_us": 7.1, "band": 7, "cal_fail": 0, "windows": [(1.3e-6, 2.1e-6, 8)],
                      "en_bias_at": 0.05e-6}
        elif scenario == "relock":
            phase = options["return_phase"]
            value = relock_by_phase(phase) if relock_by_phase else 1.0
            result = {"relock_us": value, "codes_changed": 0, "lor_detect_periods": 1.7}
        else:
            result = {"errors": [100e-12, 60e-12, 30e-12], "before": 0.0}
        if missing in result:
            del result[missing]
        return result

    return run, calls


def test_time_figures_take_the_worst_return_phase_in_both_orders(tmp_path):
    print("relock is the worst of 16 return phases wherever it falls")
    for worst_phase in (0.0625, 0.9375):
        run, calls = stand_in_runner(lambda phase: 1.3 if abs(phase - worst_phase) < 1e-9 else 0.9)
        figures = model.time_figures(tmp_path / "p.txt", tmp_path, 2, run)
        assert figures["relock_us"] == pytest.approx(1.3)
        assert figures["relock_phase"] == pytest.approx(worst_phase)
        assert figures["cold_start_us"] == pytest.approx(7.1)
        assert sum(1 for scenario, _ in calls if scenario == "relock") == 16
        assert calls[0] == ("cold_start", {"fref_hz": 155.52e6, "trim": 2})
        assert all(options["trim"] == 2 and options["loss_us"] == 2 for scenario, options in calls[1:])


def test_time_figures_missing_figure_fails(tmp_path):
    run, _ = stand_in_runner(missing="lor_detect_periods")
    with pytest.raises(model.ModelError, match="lor_detect_periods"):
        model.time_figures(tmp_path / "p.txt", tmp_path, 2, run)


def test_step_response_passes_the_options(tmp_path):
    run, calls = stand_in_runner()
    errors = model.step_response(tmp_path / "p.txt", 7, 1, 0.6, 100e-12, 40, 156.25e6, tmp_path, run)
    assert list(errors) == pytest.approx([100e-12, 60e-12, 30e-12])
    assert calls[0][1] == {"fref_hz": 156.25e6, "band": 7, "trim": 1, "tune": 0.6, "step_s": 100e-12, "cycles": 40}


def test_step_response_without_errors_fails(tmp_path):
    for name in ("errors", "before"):
        run, _ = stand_in_runner(missing=name)
        with pytest.raises(model.ModelError):
            model.step_response(tmp_path / "p.txt", 7, 1, 0.6, 100e-12, 40, 156.25e6, tmp_path, run)


def test_step_response_is_taken_from_the_error_before_the_step(tmp_path):
    def run(params, scenario, folder, **options):
        return {"errors": [-95e-12, -60e-12], "before": 5e-12}

    errors = model.step_response(tmp_path / "p.txt", 7, 1, 0.6, -100e-12, 2, 156.25e6, tmp_path, run)
    assert list(errors) == pytest.approx([-100e-12, -65e-12])


def test_missing_runner_fails(monkeypatch):
    import builtins
    real_import = builtins.__import__

    def refuse(name, *args, **kwargs):
        if name == "menflat" and args and args[2] and "logic" in args[2]:
            raise ImportError("no logic")
        return real_import(name, *args, **kwargs)

    monkeypatch.setattr(builtins, "__import__", refuse)
    with pytest.raises(model.ModelError, match="logic"):
        model.runner()


# Model against transistors
def test_model_error_known_answer_both_orders():
    print("largest difference of two responses as a share of the step, whichever is first")
    transistor = [100e-12, 50e-12, 20e-12]
    model_run = [100e-12, 62e-12, 18e-12]
    assert model.model_error_pct(transistor, model_run, 100e-12) == pytest.approx(12.0)
    assert model.model_error_pct(model_run, transistor, 100e-12) == pytest.approx(12.0)
    assert model.model_error_pct(transistor, model_run, -100e-12) == pytest.approx(12.0)


def test_model_error_bad_input_fails():
    with pytest.raises(model.ModelError):
        model.model_error_pct([1e-12, 2e-12], [1e-12], 1e-10)
    with pytest.raises(model.ModelError):
        model.model_error_pct([], [], 1e-10)
    with pytest.raises(model.ModelError):
        model.model_error_pct([1e-12, float("nan")], [1e-12, 0.0], 1e-10)
    with pytest.raises(model.ModelError):
        model.model_error_pct([1e-12], [1e-12], 0.0)


def test_time_interval_error_of_an_alternating_delay():
    print("delays alternating by 3.4 ps give 3.4 ps pk-pk, not the 6.8 ps period spread")
    period = 800e-12
    edges = np.arange(20) * period + np.where(np.arange(20) % 2, 3.4e-12, 0.0)
    assert fit.time_interval_error(edges, period) == pytest.approx(3.4e-12, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.time_interval_error(np.delete(edges, 10), period)


def test_trim_rule_by_band():
    print("every band keeps trim 1; a band outside 0 to 15 fails")
    assert [model.trim_for_band(band) for band in (0, 7, 8, 15)] == [1, 1, 1, 1]
    with pytest.raises(model.ModelError):
        model.trim_for_band(16)


def test_cases_cover_every_band_and_both_lock_points():
    found = model.cases(nominal_params())
    assert len(found) == 2 * 17
    locks = [case for case in found if "reference" in case]
    assert [case["reference"] for case in locks] == list(model.REFERENCES)
    assert all(case["trim"] == model.trim_for_band(case["code"]) for case in locks)
    for case in locks:
        assert model.frequency_at(nominal_params(), case["code"], case["tune"]) == pytest.approx(32 * case["reference"])


def test_chain_lines_take_the_divider_path_of_the_top(tmp_path):
    print("the divider instances come from the analog top; the reference flop is left out, an unknown cell fails")
    top = tmp_path / "top.spice"
    top.write_text("* top\n.subckt menflat vdd vss ref hold\n"
                   "xcmldiv outp outn div2p div2n icml vreg vss cmldiv\n"
                   "xfabbuf div2p div2n div2 icml vclk vss fabbuf\n"
                   "xtspc1 div2 vss div4 div4b vclk vss tspc\n"
                   "xtspc2 div4 hold fb fbb vclk vss tspc\n"
                   "xtspc_ref ref vss ref2 ref2b vdd vss tspc\n"
                   "xpfd ref fb up upb dn dnb wide vdd vss pfd\n.ends\n")
    lines, instances = fit.chain_lines(top)
    assert lines[3] == "xtspc2 div4 0 fb fbb vclk 0 tspc"
    assert len(lines) == 4
    assert fit.drivers(instances)["fb"] == ("div4",)
    assert fit.drivers(instances)["div2"] == ("div2p", "div2n")
    top.write_text(top.read_text().replace("xtspc1 div2 vss div4 div4b vclk vss tspc", "xdivx div2 div4 vclk vss divbuf"))
    with pytest.raises(fit.FitError, match="divbuf"):
        fit.chain_lines(top)


# Phase step read as the lock row reads it
def decay(step=-320e-12, tau=20.0, cycles=120, static=0.0):
    return [static + step * math.exp(-index / tau) for index in range(cycles)]


def test_settling_shares_of_a_known_decay():
    print("a 20-cycle decay gives exp(-(N - 16)/20) at N = 80, 100 and 120, for either sign of step")
    for step in (-320e-12, 320e-12):
        shares = model.settling_shares(decay(step))
        for cycles in (80, 100, 120):
            assert shares[cycles] == pytest.approx(100 * math.exp(-(cycles - 16) / 20), rel=1e-9)


def test_settling_shares_take_the_largest_error_of_the_window():
    print("a ring that grows inside the window is read at its largest swing, not at the last edge")
    errors = decay(tau=5.0)
    errors[70] = 12e-12
    errors[75] = -20e-12
    shares = model.settling_shares(errors)
    assert shares[80] == pytest.approx(100 * 20 / 320)
    assert shares[100] == pytest.approx(100 * 320e-12 * math.exp(-84 / 5) / 320e-12)


def test_settling_shares_bad_input_fails():
    print("a short, non-finite or too small response fails")
    with pytest.raises(model.ModelError, match="cycle 120"):
        model.settling_shares(decay(cycles=110))
    broken = decay()
    broken[90] = float("nan")
    with pytest.raises(model.ModelError):
        model.settling_shares(broken)
    with pytest.raises(model.ModelError, match="300 ps"):
        model.settling_shares(decay(step=-150e-12))


def sloped_params(slope_by_code):
    params = nominal_params()
    for code in range(16):
        for step, tune in enumerate(model.TUNES):
            params["tank_hz"][(code, step)] = 5.30e9 - 40e6 * code + slope_by_code(code) * (tune - 0.6)
    return params


def test_step_cases_run_the_lowest_gain_band_at_its_own_tune():
    print("the band with the least Kvco is picked wherever it falls, and runs at 1/32 of its 0.6 V frequency")
    for lowest in (0, 15):
        params = sloped_params(lambda code: 150e6 if code == lowest else 220e6)
        picked = model.step_cases(params)
        assert picked[0]["code"] == lowest and picked[0]["tune"] == pytest.approx(0.6)
        assert picked[0]["reference"] == pytest.approx((5.30e9 - 40e6 * lowest) / 32)
        assert [case["reference"] for case in picked[1:]] == list(model.REFERENCES)
        assert all(case["trim"] == model.trim_for_band(case["code"]) for case in picked)


def test_step_cases_keep_a_lowest_gain_lock_point_once():
    print("a lock point with the least gain runs at its own reference and is not run twice")
    params = nominal_params()
    code, _ = model.calibrate(params, model.REFERENCES[1])
    for step, tune in enumerate(model.TUNES):
        params["tank_hz"][(code, step)] += 500e6 * (tune - 0.6) ** 2 + 20e6 * (tune - 0.6)
    assert model.calibrate(params, model.REFERENCES[1])[0] == code
    picked = model.step_cases(params)
    assert picked[0]["code"] == code and picked[0]["label"] == f"lowest-gain band {code}"
    assert [case["reference"] for case in picked] == [model.REFERENCES[1], model.REFERENCES[0]]
    assert picked[0]["kvco"] < 0.8 * picked[1]["kvco"]


def stepping_runner(tau_by_band, static=2e-12, drop=None, cycles=None):
    calls = []

    def run(params, scenario, folder, **options):
        calls.append(dict(options, scenario=scenario))
        count = cycles or options["cycles"]
        errors = decay(-options["step_s"], tau_by_band(options["band"]), count, static)
        result = {"errors": errors, "before": static}
        if drop:
            del result[drop]
        return result

    return run, calls


def test_phase_step_figures_known_answer(tmp_path):
    print("each case runs 120 cycles from 320 ps at its trim; the static error stays in the read error")
    params = sloped_params(lambda code: 150e6 if code == 15 else 220e6)
    path = tmp_path / "params.txt"
    model.write_params(path, params, ["test"])
    run, calls = stepping_runner(lambda band: 25.0 if band == 15 else 10.0, static=0.0)
    results = model.phase_step_figures(path, tmp_path, run=run)
    assert [call["band"] for call in calls][0] == 15
    assert all(call["scenario"] == "phase_step" and call["cycles"] == 120 and call["trim"] == 1
               and call["step_s"] == pytest.approx(320e-12) for call in calls)
    assert calls[0]["fref_hz"] == pytest.approx((5.30e9 - 15 * 40e6) / 32)
    assert results[0]["shares"][80] == pytest.approx(100 * math.exp(-64 / 25), rel=1e-9)
    assert results[1]["shares"][120] == pytest.approx(100 * math.exp(-104 / 10), rel=1e-9)

    run, _ = stepping_runner(lambda band: 10.0, static=2e-12)
    results = model.phase_step_figures(path, tmp_path, run=run)
    assert results[0]["before"] == pytest.approx(2e-12)
    assert results[0]["errors"][-1] == pytest.approx(2e-12 - 320e-12 * math.exp(-119 / 10))


def test_phase_step_figures_bad_run_fails(tmp_path):
    print("a run with no errors, no static error or too few cycles fails")
    path = tmp_path / "params.txt"
    model.write_params(path, nominal_params(), ["test"])
    for drop in ("errors", "before"):
        run, _ = stepping_runner(lambda band: 10.0, drop=drop)
        with pytest.raises(model.ModelError):
            model.phase_step_figures(path, tmp_path, run=run)
    run, _ = stepping_runner(lambda band: 10.0, cycles=100)
    with pytest.raises(model.ModelError, match="not 120"):
        model.phase_step_figures(path, tmp_path, run=run)
    with pytest.raises(model.ModelError, match="missing"):
        model.phase_step_figures(tmp_path / "none.txt", tmp_path, run=run)


def test_worst_shares_in_both_orders():
    print("the largest share at each reading wins, whichever case comes first")
    slow = {"label": "slow", "shares": {80: 9.0, 100: 3.0, 120: 1.0}}
    quick = {"label": "quick", "shares": {80: 4.0, 100: 3.5, 120: 0.5}}
    for results in ([slow, quick], [quick, slow]):
        worst = model.worst_shares(results)
        assert worst[80] == (9.0, slow) and worst[100] == (3.5, quick) and worst[120] == (1.0, slow)
    with pytest.raises(model.ModelError):
        model.worst_shares([])


def test_step_lines_are_labelled_and_carry_no_figure(tmp_path):
    params = sloped_params(lambda code: 150e6 if code == 3 else 220e6)
    path = tmp_path / "params.txt"
    model.write_params(path, params, ["test"])
    run, _ = stepping_runner(lambda band: 20.0)
    lines = model.step_lines(model.phase_step_figures(path, tmp_path, run=run))
    assert lines[0].startswith("  phase step from 320 ps, lowest-gain band 3")
    assert all(line.endswith("(model)") and "=" not in line for line in lines)
    assert len(lines) == 3 + 3


def test_phase_step_report_fails_the_bench_on_a_bad_run(tmp_path, capsys):
    print("a run that raises or returns too little adds a failure; a good run prints its lines")
    path = tmp_path / "params.txt"
    model.write_params(path, nominal_params(), ["test"])

    def broken(params, scenario, folder, **options):
        raise RuntimeError("vvp exited with 1")

    failures = []
    model.report_phase_step(path, tmp_path, failures, broken)
    assert len(failures) == 1 and "vvp exited with 1" in failures[0]
    short, _ = stepping_runner(lambda band: 10.0, cycles=60)
    model.report_phase_step(path, tmp_path, failures, short)
    assert len(failures) == 2
    capsys.readouterr()
    good, _ = stepping_runner(lambda band: 10.0)
    model.report_phase_step(path, tmp_path, failures, good)
    assert len(failures) == 2
    assert capsys.readouterr().out.count("(model)") == 5


# Tank table from one stepped run
def test_table_points_take_every_band_from_the_lowest_tune_up():
    print("the table run visits every code and tune once, each code from its lowest tune up")
    points = fit.table_points()
    assert len(points) == len(set(points)) == 16 * len(fit.TABLE_TUNES)
    assert points[0] == (0, min(fit.TABLE_TUNES)) and points[-1] == (15, max(fit.TABLE_TUNES))
    for before, after in zip(points, points[1:]):
        assert after[1] > before[1] if after[0] == before[0] else after[0] == before[0] + 1
    middle = [tune for tune in fit.TABLE_TUNES if 0.4 <= tune <= 0.8]
    assert np.diff(middle) == pytest.approx(np.full(len(middle) - 1, 0.1))


def test_spread_table_keeps_measured_points_and_follows_a_cubic():
    print("a spline through the measured tunes gives a cubic curve exactly, and every measured point as read")
    def curve(code, tune):
        return 5.3e9 - 40e6 * code + 250e6 * tune - 80e6 * tune ** 2 + 20e6 * tune ** 3

    measured = {(code, tune): curve(code, tune) for code in range(16) for tune in fit.TABLE_TUNES}
    table = fit.spread_table(measured)
    assert len(table) == 16 * len(model.TUNES)
    for code in (0, 15):
        for step, tune in enumerate(model.TUNES):
            assert table[(code, step)] == pytest.approx(curve(code, tune), abs=1.0)
    assert table[(3, model.TUNES.index(0.6))] == measured[(3, 0.6)]


def test_spread_table_follows_the_varactor_curve_within_two_percent_of_kvco():
    print("an S-shaped band sampled at the table's tunes gives Kvco within 2% over 0.45 to 0.75 V")
    def curve(tune):
        return 5.1e9 + 90e6 * math.tanh((tune - 0.6) / 0.3)

    measured = {(code, tune): curve(tune) for code in range(16) for tune in fit.TABLE_TUNES}
    params = {"tank_hz": fit.spread_table(measured)}
    for tune in (0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75):
        exact = 90e6 / 0.3 / math.cosh((tune - 0.6) / 0.3) ** 2
        assert model.kvco_at(params, 5, tune) == pytest.approx(exact, rel=0.02)


def test_spread_table_refuses_a_missing_or_bad_point():
    measured = {(code, tune): 5e9 for code in range(16) for tune in fit.TABLE_TUNES}
    del measured[(7, 0.5)]
    with pytest.raises(fit.FitError, match="no point"):
        fit.spread_table(measured)
    measured[(7, 0.5)] = float("nan")
    with pytest.raises(fit.FitError):
        fit.spread_table(measured)


# Runs side by side
def test_time_figures_through_a_pool_match_the_serial_ones(tmp_path):
    print("17 model runs through a pool give the figures of the serial runs, the worst phase wherever it falls")
    from concurrent.futures import ThreadPoolExecutor
    for worst_phase in (0.0, 0.9375):
        run, calls = stand_in_runner(lambda phase: 1.4 if abs(phase - worst_phase) < 1e-9 else 0.8)
        with ThreadPoolExecutor(4) as pool:
            figures = model.time_figures(tmp_path / "p.txt", tmp_path, 1, run, pool)
        assert figures["relock_us"] == pytest.approx(1.4)
        assert figures["relock_phase"] == pytest.approx(worst_phase)
        assert sorted(options["return_phase"] for scenario, options in calls if scenario == "relock") == \
            pytest.approx([index / 16 for index in range(16)])


def test_phase_step_figures_through_a_pool_keep_the_case_order(tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    params = sloped_params(lambda code: 150e6 if code == 15 else 220e6)
    path = tmp_path / "params.txt"
    model.write_params(path, params, ["test"])
    run, _ = stepping_runner(lambda band: 25.0 if band == 15 else 10.0, static=0.0)
    serial = model.phase_step_figures(path, tmp_path, run=run)
    with ThreadPoolExecutor(3) as pool:
        parallel = model.phase_step_figures(path, tmp_path, run=run, pool=pool)
    assert [result["label"] for result in parallel] == [result["label"] for result in serial]
    assert [result["shares"] for result in parallel] == [result["shares"] for result in serial]


def test_thread_count_from_the_environment(monkeypatch):
    monkeypatch.setenv("MENFLAT_CORES", "5")
    monkeypatch.delenv("MENFLAT_WORKERS", raising=False)
    assert model.thread_count() == 5
    monkeypatch.setenv("MENFLAT_WORKERS", "3")
    assert model.thread_count() == 3
    for bad in ("0", "three"):
        monkeypatch.setenv("MENFLAT_WORKERS", bad)
        with pytest.raises(model.ModelError):
            model.thread_count()


def test_tank_schedule_waits_longer_after_a_band_change_or_a_large_step():
    print("each window follows its own settling gap: the start, a band change, a large or a small tune step")
    rows = fit.tank_schedule([(0, 0.0), (0, 0.3), (0, 0.4), (1, 0.4), (1, 0.8)])
    gaps = [rows[0][2]] + [after[2] - before[3] for before, after in zip(rows, rows[1:])]
    assert gaps == pytest.approx([fit.TANK_START, fit.TANK_STEP_SETTLE, fit.TANK_SETTLE, fit.TANK_BAND_SETTLE,
                                  fit.TANK_STEP_SETTLE])
    assert all(stop - start == pytest.approx(fit.TANK_WINDOW) for _, _, start, stop in rows)
    assert fit.TANK_SETTLE < fit.TANK_STEP_SETTLE < fit.TANK_BAND_SETTLE


def test_a_failed_or_missing_run_side_by_side_fails_or_is_named(capsys):
    print("a failed noise or model run fails the bench at its end; a missing oscillator or runner is named")
    from concurrent.futures import Future
    from menflat import budget

    def raising(error):
        def finish():
            raise error
        return finish

    failures = []
    model.print_random_jitter(raising(RuntimeError("isf_twin: ngspice failed")), failures)
    model.print_random_jitter(raising(budget.MissingOscillator("no isf")), failures)
    assert failures == ["random jitter not estimated: isf_twin: ngspice failed"]
    assert "rj_ps not printed: no isf" in capsys.readouterr().out

    for error, counted in ((model.ModelError("no relock_us"), 1), (RuntimeError("vvp exited with 1"), 1),
                           (model.MissingRunner("no logic"), 0)):
        pending, failures = Future(), []
        pending.set_exception(error)
        model.print_time_figures(pending, failures)
        assert len(failures) == counted
    assert "time-domain figures not printed: no logic" in capsys.readouterr().out

    pending = Future()
    pending.set_result({"cold_start_us": 7.1, "relock_us": 1.2, "relock_phase": 0.5, "codes_changed": 0,
                        "lor_detect_periods": 1.5})
    model.print_time_figures(pending, failures)
    out = capsys.readouterr().out
    assert "cold_start_us = 7.1" in out and "relock_us = 1.2" in out and "relock_phase =" not in out


# Tail start and the band search
def first_order_start(tau=0.3e-6, delay=0.2e-6, stop=16.4e-6, step=2e-9, gate=0.6):
    """A tail that rises as 1 - exp(-(t - delay) / tau), with a gate voltage that follows it."""
    time = np.arange(-0.2e-6, stop, step)
    share = np.where(time > delay, 1 - np.exp(-np.maximum(time - delay, 0) / tau), 0.0)
    return {"time": time, "share": share, "gate": gate * np.sqrt(share), "settled": 4e-3, "settled_gate": gate}


def test_share_table_samples_the_start_from_en():
    table = fit.share_table(first_order_start())
    assert len(table) == fit.TAIL_TABLE_POINTS
    assert table[(0, 0)] == 0.0 and table[(0, 2)] == pytest.approx(0.0, abs=1e-9)
    assert table[(0, 5)] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert table[(0, fit.TAIL_TABLE_POINTS - 1)] == pytest.approx(1.0, abs=1e-9)


def test_share_table_of_a_short_run_fails():
    with pytest.raises(fit.FitError, match="ends"):
        fit.share_table(first_order_start(stop=10e-6))


def test_filter_time_constant_known_answer():
    for tau in (0.3e-6, 2.5e-6):
        assert fit.filter_time_constant(first_order_start(tau=tau)) == pytest.approx(tau, rel=0.01)


def test_filter_time_constant_of_an_unsettled_start_fails():
    with pytest.raises(fit.FitError, match="95%"):
        fit.filter_time_constant(first_order_start(tau=8e-6))


def test_gate_levels_where_the_start_reaches_each_share():
    levels = fit.gate_levels(first_order_start(), (1.0, 0.64, 0.25))
    assert levels == pytest.approx([0.6, 0.48, 0.30], abs=1e-3)


def test_gate_levels_of_a_start_that_never_rises_fails():
    start = first_order_start()
    start["share"] = 0.5 * start["share"]
    with pytest.raises(fit.FitError, match="0.55"):
        fit.gate_levels(start)


def held_oscillator(shifts, settled=5.0e9):
    """A differential sine whose frequency steps by each shift in its window of tail_schedule."""
    rows = fit.tail_schedule([0.6 - 0.05 * index for index in range(len(shifts))])
    time = np.arange(0.0, rows[-1][2] + 50e-12, 2e-12)
    frequency = np.full_like(time, settled)
    for (_, start, stop), shift in zip(rows, shifts):
        frequency[time >= start - fit.TAIL_HELD_SETTLE / 2] = settled + shift
    phase = 2 * np.pi * np.cumsum(frequency) * 2e-12
    return time, np.sin(phase), rows


def test_tail_shifts_known_answer_of_both_signs():
    shares = (1.0, 0.7, 0.25)
    for shifts in ((0.0, 120e6, 200e6), (0.0, -80e6, 30e6)):
        time, differential, rows = held_oscillator(shifts)
        settled, found = fit.tail_shifts(time, differential, rows, shares)
        assert settled == pytest.approx(5.0e9, rel=1e-4)
        for share, shift in zip(shares, shifts):
            assert found[share] == pytest.approx(shift, abs=1.5e6)


def test_tail_shifts_fail_on_a_window_that_still_moves_or_a_bad_order():
    time, differential, rows = held_oscillator((0.0, 120e6, 200e6))
    # Windows that straddle each step
    early = fit.TAIL_HELD_SETTLE / 2 + fit.TAIL_HELD_WINDOW / 2
    moving = [(level, start - early, stop - early) for level, start, stop in rows]
    with pytest.raises(fit.FitError, match="moved"):
        fit.tail_shifts(time, differential, moving, (1.0, 0.7, 0.25))
    with pytest.raises(fit.FitError, match="settled share first"):
        fit.tail_shifts(time, differential, rows, (0.7, 1.0, 0.25))


def shift_table(function):
    return {(0, k): function(share) for k, share in enumerate(fit.TAIL_SHARES)}


def test_tail_shift_holds_below_the_lowest_share_and_carries_on_above_one():
    shifts = shift_table(lambda share: 300e6 * (1 - share))
    assert model.tail_shift_at(shifts, 0.10) == pytest.approx(225e6)
    assert model.tail_shift_at(shifts, 0.475) == pytest.approx(157.5e6)
    assert model.tail_shift_at(shifts, 1.002) == pytest.approx(-0.6e6)


def test_search_offsets_known_answer():
    start = first_order_start(tau=0.3e-6, delay=0.2e-6)
    shifts = shift_table(lambda share: 300e6 * (1 - share))
    windows = [(1.05e-6, 1.85e-6, 8), (2.0e-6, 2.8e-6, 12)]
    rows = model.search_offsets(start, shifts, windows, 0.05e-6)
    assert [row["band"] for row in rows] == [8, 12]
    assert rows[0]["open_us"] == pytest.approx(1.0) and rows[0]["close_us"] == pytest.approx(1.8)
    assert rows[0]["share_open"] == pytest.approx(1 - math.exp(-0.8 / 0.3), abs=1e-3)
    # mean of 300 MHz exp(-(t - 0.2 us) / 0.3 us) from 1.0 to 1.8 us
    mean = 300e6 * 0.3 / 0.8 * (math.exp(-0.8 / 0.3) - math.exp(-1.6 / 0.3))
    assert rows[0]["shift_mean"] == pytest.approx(mean, rel=0.01)
    assert rows[1]["shift_mean"] < rows[0]["shift_mean"] / 10


def test_search_offsets_bad_windows_fail():
    start = first_order_start()
    shifts = shift_table(lambda share: 300e6 * (1 - share))
    rows = model.search_offsets(start, shifts, [(1.05e-6, 1.85e-6, 8), (2.0e-6, None, 12)], 0.05e-6)
    assert rows[1]["close_us"] is None and rows[0]["shift_mean"] > 0
    for windows, message in (([], "no search window"), ([(0.01e-6, 0.8e-6, 8)], "before en_bias"),
                             ([(16e-6, 17e-6, 8)], "past the tail start run")):
        with pytest.raises(model.ModelError, match=message):
            model.search_offsets(start, shifts, windows, 0.05e-6)


def test_print_search_takes_the_largest_mean_in_both_orders(capsys):
    start = first_order_start(tau=0.3e-6, delay=0.2e-6)
    fits = nominal_params()
    fits.update(tail_start=start, tail_shift=shift_table(lambda share: -300e6 * (1 - share)), tail_code=8)
    early, late = (1.05e-6, 1.85e-6, 8), (3.0e-6, 3.8e-6, 12)
    for windows in ([early, late], [late, early]):
        failures = []
        model.print_search({"search_windows": windows, "en_bias_at": 0.05e-6}, fits, failures)
        out = capsys.readouterr().out
        mean = 300e6 * 0.3 / 0.8 * (math.exp(-0.8 / 0.3) - math.exp(-1.6 / 0.3))
        assert failures == []
        printed = [line.split(" = ")[1] for line in out.splitlines() if line.startswith("search_offset_mhz = ")]
        assert len(printed) == 1 and float(printed[0]) == pytest.approx(mean / 1e6, rel=0.01)
    failures = []
    model.print_search({"search_windows": [], "en_bias_at": 0.05e-6}, fits, failures)
    assert failures and "search_offset_mhz" in failures[0]


def test_time_figures_keep_the_windows_of_a_cold_start_that_did_not_lock(tmp_path):
    run, _ = stand_in_runner()

    def unlocked(params, scenario, folder, **options):
        result = run(params, scenario, folder, **options)
        if scenario == "cold_start":
            del result["cold_start_us"]
            result["cold_start_failure"] = "lock is not high at the end of the run: band 12"
        return result

    figures = model.time_figures(tmp_path / "p.txt", tmp_path, 2, unlocked)
    assert "cold_start_us" not in figures and "band 12" in figures["cold_start_failure"]
    assert figures["search_windows"] == [(1.3e-6, 2.1e-6, 8)]
    from concurrent.futures import Future
    failures = []
    pending = Future()
    pending.set_result(figures)
    model.print_time_figures(pending, failures)
    assert any("did not lock" in failure for failure in failures)
