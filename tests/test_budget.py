"""Random-jitter budget: integrals, loop shaping, worst case and noise tables"""

import math

import numpy as np
import pytest

from menflat import budget

FITS = {"filter_r": 8.4e3, "filter_c1": 28e-12, "filter_c2": 1.4e-12, "pfd_reset": 150e-12, "pushing": 20e6,
        "fabric_per_mv_vclk": 1.4e-12, "fb_per_mv_vclk": 1.4e-12, "vreg": 1.0, "vclk": 1.0}
CASE = {"case": "nominal", "kvco": 200e6, "icp": 400e-6, "reference": 156.25e6, "frequency": 5.0e9, "code": 8,
        "tune": 0.6, "trim": 1}


TABLE = np.geomspace(1e3, 1e11, 161)


def flat_timing(density):
    return TABLE, np.full_like(TABLE, density)


def quiet_noise(**values):
    """Loop-side sources all silent but those given."""
    noise = {name: np.zeros_like(budget.GRID) for name in ("pump", "filter", "vreg", "vclk")}
    noise.update(reference=flat_timing(0.0), feedback=flat_timing(0.0), fabric=flat_timing(0.0),
                 cmldiv=flat_timing(0.0), tspc_fabric=flat_timing(0.0), tspc_feedback=flat_timing(0.0))
    noise.update(values)
    return noise


def silent_oscillator():
    return {"carrier_hz": 5.0e9, "sources": {"tank": (0.0, 0.0)}}


# Integrals
def test_flat_floor_integrates_to_known_sigma():
    print("flat floor of -150 dBc/Hz at 1.25 GHz, 10 kHz to 40 MHz")
    density = np.full_like(budget.GRID, 2 * 10 ** (-150 / 10))
    expected = math.sqrt(2e-15 * (40e6 - 10e3)) / (2 * math.pi * 1.25e9)
    found = budget.rms_jitter(budget.GRID, density, 1.25e9)
    print(f"  {found * 1e15:.2f} fs against {expected * 1e15:.2f} fs")
    assert found == pytest.approx(expected, rel=1e-6)
    assert found == pytest.approx(360.3e-15, rel=1e-3)


def test_floor_outside_the_band_is_left_out():
    print("a floor from 1 kHz to 100 MHz integrates over 10 kHz to 40 MHz only")
    frequency = np.concatenate([[1e3], budget.GRID, [100e6]])
    density = np.full_like(frequency, 1e-15)
    assert budget.phase_variance(frequency, density) == pytest.approx(1e-15 * (40e6 - 10e3), rel=1e-6)


def test_single_sideband_tone_gives_its_rms():
    print("a -60 dBc tone at 1 MHz on a silent floor")
    silent = np.zeros_like(budget.GRID)
    found = budget.rms_jitter(budget.GRID, silent, 1.25e9, tones=[(1e6, -60)])
    expected = math.sqrt(2e-6) / (2 * math.pi * 1.25e9)
    print(f"  {found * 1e15:.1f} fs against {expected * 1e15:.1f} fs")
    assert found == pytest.approx(expected, rel=1e-9)
    assert budget.rms_jitter(budget.GRID, silent, 1.25e9, tones=[(100e6, -60)]) == 0


def test_edge_phase_keeps_low_noise_and_folds_the_rest():
    print("flat timing noise to 100 GHz on a 1.25 GHz edge")
    rate, density = 1.25e9, 1e-30
    found = budget.edge_phase(flat_timing(density), rate, rate)
    folded = density * (1e11 - rate / 2) * 2 / rate
    expected = (2 * math.pi * rate) ** 2 * (density + folded)
    print(f"  {found[0]:.4e} rad^2/Hz against {expected:.4e}")
    assert np.allclose(found, expected, rtol=1e-3)


def test_edge_phase_fails_past_half_the_rate():
    with pytest.raises(budget.BudgetError):
        budget.edge_phase(flat_timing(1e-30), 50e6, 50e6)


def test_ssb_level_of_known_density():
    assert budget.ssb_dbc([2e-12])[0] == pytest.approx(-120.0)


# Loop shaping
def test_oscillator_noise_is_high_passed():
    print("free-running oscillator of -100 dBc/Hz at 1 MHz through the loop")
    white = 2 * 1e-10 * 1e12
    densities = budget.fabric_densities(budget.GRID, CASE, FITS, quiet_noise(),
                                        {"carrier_hz": 5e9, "sources": {"tank": (white, 0.0)}})
    free = white / budget.GRID ** 2 / 16
    shaped = densities["oscillator"] / free
    print(f"  kept at 10 kHz {shaped[0]:.2e}, at 40 MHz {shaped[-1]:.3f}")
    assert shaped[0] < 1e-4
    assert shaped[-1] == pytest.approx(1.0, abs=0.1)


def test_reference_noise_gains_n_squared_in_band():
    print("flat reference timing noise through N·H")
    noise = quiet_noise(reference=flat_timing(1e-30))
    densities = budget.fabric_densities(budget.GRID, CASE, FITS, noise, silent_oscillator())
    at_reference = budget.edge_phase(flat_timing(1e-30), CASE["reference"], CASE["reference"])
    ratio = densities["reference"] * 16 / at_reference
    print(f"  gain at 10 kHz {ratio[0]:.1f}, at 40 MHz {ratio[-1]:.2f}")
    assert ratio[0] == pytest.approx(32 ** 2, rel=1e-3)
    assert ratio[-1] < 32 ** 2 / 20


def test_pump_noise_is_referred_by_two_pi_over_icp_and_duty():
    print("pump current noise against the same noise as reference phase")
    current = 1e-22
    pump = budget.fabric_densities(budget.GRID, CASE, FITS, quiet_noise(pump=np.full_like(budget.GRID, current)),
                                   silent_oscillator())["pump"]
    duty = FITS["pfd_reset"] * CASE["reference"]
    referred = current * duty * (2 * math.pi / CASE["icp"]) ** 2
    assert pump[0] * 16 == pytest.approx(32 ** 2 * referred, rel=1e-3)


def test_in_band_pushing_is_removed():
    print("vreg noise through the pushing, cancelled at low offset")
    noise = quiet_noise(vreg=np.full_like(budget.GRID, 1e-16))
    vreg = budget.fabric_densities(budget.GRID, CASE, FITS, noise, silent_oscillator())["vreg"]
    open_ended = FITS["pushing"] ** 2 * 1e-16 / budget.GRID ** 2 / 16
    assert vreg[0] / open_ended[0] < 1e-4
    assert vreg[-1] / open_ended[-1] == pytest.approx(1.0, abs=0.1)


def test_vclk_common_delay_cancels_in_band():
    print("equal vclk delay on the fabric and feedback paths cancels inside the loop")
    noise = quiet_noise(vclk=np.full_like(budget.GRID, 1e-16))
    vclk = budget.fabric_densities(budget.GRID, CASE, FITS, noise, silent_oscillator())["vclk"]
    alone = dict(FITS, fb_per_mv_vclk=0.0)
    plain = budget.fabric_densities(budget.GRID, CASE, alone, noise, silent_oscillator())["vclk"]
    assert vclk[0] / plain[0] < 1e-4
    assert plain[0] == pytest.approx((2 * math.pi * 1.25e9 * 1.4e-9) ** 2 * 1e-16, rel=1e-6)


# Worst case
def test_worst_case_in_both_orders():
    low, high = {"case": "low", "rj_s": 1e-13}, {"case": "high", "rj_s": 3e-13}
    assert budget.worst([low, high])["case"] == "high"
    assert budget.worst([high, low])["case"] == "high"
    with pytest.raises(budget.BudgetError):
        budget.worst([])


def test_estimate_picks_the_worse_reference_in_both_orders(tmp_path):
    print("two lock cases with unequal oscillator noise")
    noise = quiet_noise(reference=flat_timing(1e-30))

    def oscillator(folder, code, tune, workers=2):
        return {"carrier_hz": 5e9, "sources": {"tank": (1e3 if code == 11 else 1e2, 0.0)}}

    quiet = dict(CASE, code=12, case="quiet")
    loud = dict(CASE, code=11, case="loud")
    for order in ([quiet, loud], [loud, quiet]):
        result = budget.estimate(tmp_path, FITS, order, oscillator=oscillator, noise=noise)
        print(f"  {[case['case'] for case in order]}: worst {result['case']}, {result['rj_ps']:.3f} ps")
        assert result["case"] == "loud"
        assert result["rj_ps"] == pytest.approx(max(value for _, value in result["cases"]))


def test_shared_oscillator_runs_once_at_the_last_case(tmp_path):
    calls = []

    def oscillator(folder, code, tune, workers=2):
        calls.append(code)
        return {"carrier_hz": 5e9, "sources": {"tank": (1e2, 0.0)}}

    cases = [dict(CASE, code=12, case="first"), dict(CASE, code=11, case="last")]
    budget.estimate(tmp_path, FITS, cases, oscillator=oscillator, noise=quiet_noise(), shared_oscillator=True)
    assert calls == [11]


def test_estimate_fails_without_oscillator_sources(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.estimate(tmp_path, FITS, [CASE], oscillator=lambda *args, **kwargs: {"carrier_hz": 5e9, "sources": {}},
                        noise=quiet_noise())
    with pytest.raises(budget.BudgetError):
        budget.estimate(tmp_path, FITS, [CASE], oscillator=lambda *args, **kwargs: {"sources": {"tank": (1, 1)}},
                        noise=quiet_noise())


# Noise tables
def write_table(path, rows, header="frequency onoise_spectrum"):
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_noise_table_is_read_and_squared(tmp_path):
    frequency = np.geomspace(1e3, 1e10, 30)
    path = write_table(tmp_path / "noise.txt", [f"{value:.6e} {1e-9:.6e}" for value in frequency])
    known, density = budget.read_noise(path)
    assert density[0] == pytest.approx(1e-18)
    on = budget.on_grid((known, density))
    assert np.allclose(on, 1e-18)


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.read_noise(tmp_path / "cp_noise.txt")


def test_garbled_noise_line_fails(tmp_path):
    rows = [f"{value:.6e} 1e-9" for value in np.geomspace(1e3, 1e10, 30)]
    rows[7] = "1.0e5 nan-ish"
    with pytest.raises(budget.BudgetError):
        budget.read_noise(write_table(tmp_path / "noise.txt", rows))


def test_short_or_headless_noise_table_fails(tmp_path):
    rows = [f"{value:.6e} 1e-9" for value in np.geomspace(1e3, 1e10, 5)]
    with pytest.raises(budget.BudgetError):
        budget.read_noise(write_table(tmp_path / "short.txt", rows))
    rows = [f"{value:.6e} 1e-9" for value in np.geomspace(1e3, 1e10, 30)]
    with pytest.raises(budget.BudgetError):
        budget.read_noise(write_table(tmp_path / "headless.txt", rows, header="frequency inoise_spectrum"))


def test_table_that_misses_the_band_fails(tmp_path):
    frequency = np.geomspace(1e5, 1e10, 30)
    path = write_table(tmp_path / "noise.txt", [f"{value:.6e} 1e-9" for value in frequency])
    with pytest.raises(budget.BudgetError):
        budget.on_grid(budget.read_noise(path))


def test_echoed_values():
    assert budget.read_value("x\nslew 1.5e10\n", "slew") == 1.5e10
    for log in ("x\n", "slew 1e10\nslew 2e10\n", "slew fast\n"):
        with pytest.raises(budget.BudgetError):
            budget.read_value(log, "slew")


def test_edge_timing_is_noise_over_slew():
    frequency = np.linspace(0, 1e10, 11)
    timing = budget.edge_timing((frequency, np.full_like(frequency, 1e-16)), 1e10)
    assert budget.edge_sigma(timing) == pytest.approx(1e-13)
    with pytest.raises(budget.BudgetError):
        budget.edge_timing((frequency, np.full_like(frequency, 1e-16)), 0.0)


# Report
def test_plan_rows_add_in_power():
    by_source = {"oscillator": 1.0, "pump": 2.0, "filter": 0.0, "vreg": 3.0, "vclk": 4.0, "reference": 6.0,
                 "feedback": 8.0, "fabric": 0.0, "cmldiv": 0.0, "tspc_fabric": 0.0, "tspc_feedback": 0.0}
    rows = budget.plan_rows(by_source)
    assert rows["bias_ldo"] == pytest.approx(5.0)
    assert rows["dividers_pfd_reference"] == pytest.approx(10.0)
    with_tspc = budget.plan_rows(dict(by_source, cmldiv=2.0, tspc_fabric=5.0, tspc_feedback=12.0))
    assert with_tspc["dividers_pfd_reference"] == pytest.approx(math.sqrt(100 + 4 + 25 + 144))
    assert with_tspc["fabric"] == 0.0


def test_report_prints_the_figure_as_an_estimate():
    result = {"rj_ps": 0.4563, "case": "worst", "fabric_hz": 1.25e9, "by_source_fs": {"pump": 271.3},
              "cases": [("worst", 0.4563)]}
    lines = budget.report(result)
    assert "estimate" in lines[0]
    assert lines[1] == "rj_ps = 0.4563"


# TSPC stages
def test_tspc_feedback_noise_gains_n_squared_in_band():
    print("flat tspc2 to tspc4 timing noise on the feedback edge, through N·H")
    noise = quiet_noise(tspc_feedback=flat_timing(1e-30))
    densities = budget.fabric_densities(budget.GRID, CASE, FITS, noise, silent_oscillator())
    at_reference = budget.edge_phase(flat_timing(1e-30), CASE["reference"], CASE["reference"])
    ratio = densities["tspc_feedback"] * 16 / at_reference
    print(f"  gain at 10 kHz {ratio[0]:.1f}, at 40 MHz {ratio[-1]:.2f}")
    assert ratio[0] == pytest.approx(32 ** 2, rel=1e-3)
    assert ratio[-1] < 32 ** 2 / 20
    assert np.max(densities["tspc_fabric"]) < 1e-20 * np.max(densities["tspc_feedback"])


def test_tspc_fabric_noise_is_added_at_the_fabric_clock():
    print("flat tspc1 timing noise of 1e-30 s^2/Hz at the 1.25 GHz fabric clock")
    noise = quiet_noise(tspc_fabric=flat_timing(1e-30))
    densities = budget.fabric_densities(budget.GRID, CASE, FITS, noise, silent_oscillator())
    expected = budget.edge_phase(flat_timing(1e-30), 1.25e9, 1.25e9)
    assert np.allclose(densities["tspc_fabric"], expected, rtol=1e-9)
    assert np.max(densities["tspc_feedback"]) < 1e-20 * np.max(expected)


def test_cmldiv_noise_is_added_at_the_fabric_clock():
    noise = quiet_noise(cmldiv=flat_timing(1e-30))
    densities = budget.fabric_densities(budget.GRID, CASE, FITS, noise, silent_oscillator())
    expected = budget.edge_phase(flat_timing(1e-30), 1.25e9, 1.25e9)
    assert np.allclose(densities["cmldiv"], expected, rtol=1e-9)


def test_cmldiv_deck_holds_the_master_and_reads_its_slew(monkeypatch):
    print("cmldiv: clock held with inn high, master held at its middle level, 5 V/ns on the rising pair")
    run = fake_noise_run("middle 0.85\nslew 5e9\nperiod 4e-10\n")
    monkeypatch.setattr(budget, "noise_run", run)
    timing = budget.cmldiv_edge("unused", 1.0, 1.0)
    deck = run.decks[0]
    assert deck["node"] == "div2p,div2n"
    assert "vin sp 0 dc 0.7 ac 1" in deck["body"] and "vinn sn 0 dc 1.3 " in deck["body"]
    assert "deriv(v(div2p) - v(div2n))" in deck["before"]
    assert "alter vhold dc = $&middle" in deck["before"]
    assert np.allclose(timing[1], 1e-16 / 25e18)


def test_cmldiv_deck_that_fails_its_checks_fails(monkeypatch):
    print("a divider that passes the clock through, a master off its swing, or a missing line")
    for log in ("middle 0.85\nslew 5e9\nperiod 2e-10\n", "middle 1.1\nslew 5e9\nperiod 4e-10\n",
                "middle 0.85\nperiod 4e-10\n", "middle 0.85\nslew 5e9\nperiod 4e-10\nperiod 4e-10\n"):
        monkeypatch.setattr(budget, "noise_run", fake_noise_run(log))
        with pytest.raises(budget.BudgetError):
            budget.cmldiv_edge("unused", 1.0, 1.0)


def test_timing_in_series_adds_in_power():
    low, high = flat_timing(1e-30), flat_timing(3e-30)
    for order in ([low, high], [high, low]):
        frequency, density = budget.summed_timing(order)
        assert np.allclose(density, 4e-30)
    with pytest.raises(budget.BudgetError):
        budget.summed_timing([low, (TABLE * 1.01, high[1])])
    with pytest.raises(budget.BudgetError):
        budget.summed_timing([])


def fake_noise_run(log):
    def run(folder, name, body, node, source, before="", after="", stop=budget.NOISE_STOP):
        run.decks.append({"body": body, "node": node, "before": before, "after": after})
        return (TABLE, np.full_like(TABLE, 1e-16)), log
    run.decks = []
    return run


def test_tspc_deck_runs_at_the_stage_rate(monkeypatch):
    print("tspc2 at 1.25 GHz: x held, falling slew of xn, output period 1.6 ns")
    run = fake_noise_run("threshold 0.517\nslew 1e10\nperiod 1.6e-9\n")
    monkeypatch.setattr(budget, "noise_run", run)
    timing = budget.tspc_edge("unused", 2, 1.0)
    deck = run.decks[0]
    assert deck["node"] == "xtspc2.xn"
    assert "pulse(0 1 0.1n 40p 40p 3.6e-10 8e-10)" in deck["body"]
    assert "rhold hold xtspc2.x 1m noisy=0" in deck["body"]
    assert "xnext qb 0" in deck["body"]
    assert "dc vhold 0 1 1m" in deck["before"]
    assert "alter rhold = 1e12" in deck["after"] and "-deriv(v(xtspc2.xn))" in deck["after"]
    assert np.allclose(timing[1], 1e-36)


def test_tspc1_is_taken_at_q_into_fabdrv(monkeypatch):
    run = fake_noise_run("threshold 0.51\nslew 1e10\nperiod 8e-10\n")
    monkeypatch.setattr(budget, "noise_run", run)
    budget.tspc_edge("unused", 1, 1.0)
    assert run.decks[0]["node"] == "q"
    assert "xfabdrv q clk_fab" in run.decks[0]["body"]


def test_tspc_deck_that_does_not_divide_fails(monkeypatch):
    print("an output period of one input period, or none, is not a dividing transient")
    for log in ("threshold 0.517\nslew 1e10\nperiod 8e-10\n", "threshold 0.517\nslew 1e10\n",
                "threshold 0.517\nslew 1e10\nperiod garbled\n"):
        monkeypatch.setattr(budget, "noise_run", fake_noise_run(log))
        with pytest.raises(budget.BudgetError):
            budget.tspc_edge("unused", 2, 1.0)


def test_tspc_switching_point_outside_the_supply_fails(monkeypatch):
    monkeypatch.setattr(budget, "noise_run", fake_noise_run("threshold 0\nslew 1e10\nperiod 1.6e-9\n"))
    with pytest.raises(budget.BudgetError):
        budget.tspc_edge("unused", 2, 1.0)
