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
    noise = {name: np.zeros_like(budget.GRID) for name in ("filter", "vreg", "vclk")}
    noise.update(pump=flat_timing(0.0), reference=flat_timing(0.0), feedback=flat_timing(0.0), fabric=flat_timing(0.0))
    noise.update({name: flat_timing(0.0) for name in budget.DIVIDER_SOURCES})
    noise.update(values)
    return noise


def silent_oscillator():
    return {"carrier_hz": 5.0e9, "sources": {"tank": (0.0, 0.0)}, "slow": {}}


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
                                        {"carrier_hz": 5e9, "sources": {"tank": (white, 0.0)}, "slow": {}})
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


def test_pump_noise_is_referred_by_two_pi_over_icp_and_sampled():
    print("white pump current noise to 40/tau against the same noise as reference phase")
    current = 1e-22
    width = FITS["pfd_reset"]
    table = (np.geomspace(1e3, 100 / width, 400), np.full(400, current))
    pump = budget.fabric_densities(budget.GRID, CASE, FITS, quiet_noise(pump=table), silent_oscillator())["pump"]
    duty = width * CASE["reference"]
    referred = current * duty * (2 * math.pi / CASE["icp"]) ** 2
    print(f"  {pump[0] * 16 / (32 ** 2 * referred):.4f} of d times the density")
    assert pump[0] * 16 == pytest.approx(32 ** 2 * referred, rel=0.01)


# Pump noise through the reset pulse
WIDTH, REFERENCE = 270e-12, 156.25e6


def band_limited(top, density=1e-22):
    """White to top and silent above it, with an edge one part in a million wide."""
    known = np.concatenate([np.geomspace(1e3, top * (1 - 1e-6), 200), np.geomspace(top * (1 + 1e-6), 1e12, 50)])
    return known, np.where(known < top, density, 0.0)


def test_sampled_white_noise_to_two_and_a_half_fref():
    print("white noise to 2.5 fref through 270 ps pulses at 156.25 MHz")
    density, duty = 1e-22, WIDTH * REFERENCE
    sampled = budget.sampled_pump(band_limited(2.5 * REFERENCE, density), WIDTH, REFERENCE)
    # f - m fref lies within 2.5 fref for m = -2 to 2 at every offset up to 40 MHz, and beyond it for |m| = 3.
    offsets = budget.GRID[None, :] - REFERENCE * np.arange(-2, 3)[:, None]
    expected = duty ** 2 * density * np.sum(np.sinc(offsets * WIDTH) ** 2, axis=0)
    print(f"  at 1 MHz {sampled[np.searchsorted(budget.GRID, 1e6)] / (duty * density):.4f} of d times the density, "
          f"{sampled[np.searchsorted(budget.GRID, 1e6)] / (duty ** 2 * density):.3f} of d^2 times it")
    assert sampled == pytest.approx(expected, rel=1e-6)
    assert sampled[0] == pytest.approx(5 * duty ** 2 * density, rel=0.01)


def test_sampled_white_noise_to_forty_over_tau_gives_the_duty():
    print("white noise to 40/tau: the folding gives back d times the density")
    density, duty = 1e-22, WIDTH * REFERENCE
    sampled = budget.sampled_pump(band_limited(40 / WIDTH, density), WIDTH, REFERENCE)
    print(f"  {sampled[0] / (duty * density):.4f} and {sampled[-1] / (duty * density):.4f} of d times the density")
    assert sampled == pytest.approx(np.full_like(sampled, duty * density), rel=0.01)


def test_sampled_flicker_below_fref_scales_by_the_duty_squared():
    print("1/f noise up to 0.4 fref, read up to 0.1 fref")
    coefficient, duty = 1e-15, WIDTH * REFERENCE
    known = np.concatenate([np.geomspace(1e3, 0.4 * REFERENCE, 300), np.geomspace(0.4 * REFERENCE * 1.0001, 1e12, 50)])
    table = known, np.where(known < 0.4 * REFERENCE, coefficient / known, 0.0)
    sampled = budget.sampled_pump(table, WIDTH, REFERENCE)
    below = budget.GRID <= 0.1 * REFERENCE
    expected = duty ** 2 * np.sinc(budget.GRID * WIDTH) ** 2 * coefficient / budget.GRID
    assert sampled[below] == pytest.approx(expected[below], rel=1e-6)
    assert sampled[0] / (duty * coefficient / budget.GRID[0]) == pytest.approx(duty, rel=1e-3)


def test_sampled_pump_refuses_bad_input():
    table = (np.geomspace(1e3, 1e10, 100), np.full(100, 1e-22))
    for width, reference in ((0.0, REFERENCE), (-1e-12, REFERENCE), (7e-9, REFERENCE), (WIDTH, 0.0),
                             (float("nan"), REFERENCE)):
        with pytest.raises(budget.BudgetError):
            budget.sampled_pump(table, width, reference)
    with pytest.raises(budget.BudgetError):
        budget.sampled_pump((table[0], np.full(100, float("nan"))), WIDTH, REFERENCE)
    with pytest.raises(budget.BudgetError):
        budget.sampled_pump((table[0][::-1], table[1]), WIDTH, REFERENCE)
    with pytest.raises(budget.BudgetError):
        budget.sampled_pump((table[0][50:], table[1][50:]), WIDTH, REFERENCE)
    with pytest.raises(budget.BudgetError):
        budget.sampled_pump((table[0], table[1][:-1]), WIDTH, REFERENCE)


def test_oscillator_slow_path_is_its_own_line():
    print("slow path of 77 Hz/sqrt(Hz) through the loop's high-pass")
    known = np.geomspace(1e3, 1e8, 51)
    oscillator = dict(silent_oscillator(), slow={"tail": (known, 77.0 ** 2 / known ** 2)})
    densities = budget.fabric_densities(budget.GRID, CASE, FITS, quiet_noise(), oscillator)
    assert np.all(densities["oscillator"] == 0)
    shaped = densities["oscillator_slow"] / (77.0 ** 2 / budget.GRID ** 2 / 16)
    assert shaped[0] < 1e-4
    assert shaped[-1] == pytest.approx(1.0, abs=0.1)


def test_oscillator_without_a_slow_path_fails(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.estimate(tmp_path, FITS, [CASE], oscillator=lambda *args, **kwargs: {"carrier_hz": 5e9,
                                                                                     "sources": {"tank": (1, 1)}},
                        noise=quiet_noise())
    bad = {"carrier_hz": 5e9, "sources": {"tank": (1, 1)}, "slow": {"tail": (np.ones(3), np.full(3, -1.0))}}
    with pytest.raises(budget.BudgetError):
        budget.estimate(tmp_path, FITS, [CASE], oscillator=lambda *args, **kwargs: bad, noise=quiet_noise())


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
        return {"carrier_hz": 5e9, "sources": {"tank": (1e3 if code == 11 else 1e2, 0.0)}, "slow": {}}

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
        return {"carrier_hz": 5e9, "sources": {"tank": (1e2, 0.0)}, "slow": {}}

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
    by_source = {"oscillator": 1.0, "oscillator_slow": 0.0, "pump": 2.0, "filter": 0.0, "vreg": 3.0, "vclk": 4.0, "reference": 6.0,
                 "feedback": 8.0, "fabric": 0.0}
    by_source.update({name: 0.0 for name in budget.DIVIDER_SOURCES})
    rows = budget.plan_rows(by_source)
    assert rows["bias_ldo"] == pytest.approx(5.0)
    assert budget.plan_rows(dict(by_source, oscillator=3.0, oscillator_slow=4.0))["oscillator"] == pytest.approx(5.0)
    assert rows["dividers_pfd_reference"] == pytest.approx(10.0)
    with_tspc = budget.plan_rows(dict(by_source, cmldiv=2.0, tspc_fabric=5.0, tspc_feedback=12.0))
    assert with_tspc["dividers_pfd_reference"] == pytest.approx(math.sqrt(100 + 4 + 25 + 144))
    assert with_tspc["fabric"] == 0.0
    with_new = budget.plan_rows(dict(by_source, cmldiv_master=2.0, tspc_fabric_dynamic=4.0, tspc_feedback_dynamic=5.0,
                                     tspc_feedback_qb=11.0))
    assert with_new["dividers_pfd_reference"] == pytest.approx(math.sqrt(100 + 4 + 16 + 25 + 121))


def test_report_prints_the_figure_as_an_estimate():
    result = {"rj_ps": 0.4563, "case": "worst", "fabric_hz": 1.25e9, "by_source_fs": {"pump": 271.3},
              "cases": [("worst", 0.4563)]}
    lines = budget.report(result)
    assert "estimate" in lines[0]
    assert lines[1] == "rj_ps = 0.4563"


# Divider sources
def test_cmldiv_noise_is_added_at_the_fabric_clock():
    noise = quiet_noise(cmldiv=flat_timing(1e-30))
    densities = budget.fabric_densities(budget.GRID, CASE, FITS, noise, silent_oscillator())
    expected = budget.edge_phase(flat_timing(1e-30), 1.25e9, 1.25e9)
    assert np.allclose(densities["cmldiv"], expected, rtol=1e-9)


def test_cmldiv_master_noise_is_added_at_the_fabric_clock():
    noise = quiet_noise(cmldiv_master=flat_timing(1e-30))
    densities = budget.fabric_densities(budget.GRID, CASE, FITS, noise, silent_oscillator())
    expected = budget.edge_phase(flat_timing(1e-30), 1.25e9, 1.25e9)
    assert np.allclose(densities["cmldiv_master"], expected, rtol=1e-9)
    assert np.max(densities["cmldiv"]) < 1e-20 * np.max(expected)


def test_timing_in_series_adds_in_power():
    low, high = flat_timing(1e-30), flat_timing(3e-30)
    for order in ([low, high], [high, low]):
        frequency, density = budget.summed_timing(order)
        assert np.allclose(density, 4e-30)
    with pytest.raises(budget.BudgetError):
        budget.summed_timing([low, (TABLE * 1.01, high[1])])
    with pytest.raises(budget.BudgetError):
        budget.summed_timing([])


# Noise decks, with ngspice faked
def fake_noise_run(log):
    def run(folder, name, body, node, source, before="", after="", stop=budget.NOISE_STOP):
        run.decks.append({"body": body, "node": node, "before": before, "after": after})
        return (TABLE, np.full_like(TABLE, 1e-16)), log
    run.decks = []
    return run


def fake_phase_run(log, density=None):
    """Stands in for a deck of several noise runs; density maps a phase to its flat noise (V^2/Hz)."""
    def run(folder, name, body, phases, before="", after="", stop=budget.EDGE_STOP):
        run.decks.append({"name": name, "body": body, "phases": phases, "before": before, "after": after})
        levels = density or {}
        return {phase: (TABLE, np.full_like(TABLE, levels.get(phase, 1e-16))) for phase in phases}, log
    run.decks = []
    return run


def test_phase_deck_writes_every_noise_run_and_reads_its_table(tmp_path, monkeypatch):
    print("two noise runs in one deck, each written from its own spectrum plot")
    frequency = np.geomspace(1e3, 1e11, 30)
    decks = []

    def run(body, folder, name):
        decks.append(body)
        for phase, value in (("first", 1e-9), ("second", 3e-9)):
            write_table(tmp_path / f"{name}_{phase}.txt", [f"{point:.6e} {value:.6e}" for point in frequency])
        return "log"

    monkeypatch.setattr(budget.spice, "run", run)
    monkeypatch.setattr(budget.spice, "deck", lambda title, body: body)
    phases = {"first": (["alter rhold_a = 1e-3"], "a", ["alter rhold_a = 1e12"]), "second": ([], "b", [])}
    tables, log = budget.phase_run(tmp_path, "pair", "body\n", phases, before="tran 1p 1n", after="echo done")
    lines = decks[0].splitlines()
    assert lines.index("tran 1p 1n") < lines.index("alter rhold_a = 1e-3") < lines.index(
        "noise v(a) vin dec 20 1000 1e+11")
    assert lines.count("setplot previous") == 2
    assert lines.index("wrdata pair_first.txt onoise_spectrum") < lines.index("alter rhold_a = 1e12")
    assert lines.index("noise v(b) vin dec 20 1000 1e+11") < lines.index("echo done") < lines.index("quit")
    assert tables["first"][1][0] == pytest.approx(1e-18)
    assert tables["second"][1][0] == pytest.approx(9e-18)


def test_phase_deck_with_a_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(budget.spice, "run", lambda body, folder, name: "log")
    monkeypatch.setattr(budget.spice, "deck", lambda title, body: body)
    with pytest.raises(budget.BudgetError):
        budget.phase_run(tmp_path, "lost", "body\n", {"only": ([], "a", [])})


CMLDIV_LOG = "master_middle 0.85\nslave_middle 0.86\nmaster_slew 8e9\nslave_slew 5e9\nperiod 4e-10\n"


def test_cmldiv_deck_takes_each_latch_with_the_other_held(monkeypatch):
    print("cmldiv: slave with inn high and the master held, master with inp high and the slave held")
    run = fake_phase_run(CMLDIV_LOG)
    monkeypatch.setattr(budget, "phase_run", run)
    timing = budget.cmldiv_edge("unused", 1.0, 1.0)
    deck = run.decks[0]
    slave, master = deck["phases"]["slave"], deck["phases"]["master"]
    assert slave[1] == "div2p,div2n" and master[1] == "xcmldiv.mp,xcmldiv.mn"
    assert {"alter vin dc = 0.7", "alter vinn dc = 1.3", "alter rhold_mp = 1e-3"} <= set(slave[0])
    assert {"alter vin dc = 1.3", "alter vinn dc = 0.7", "alter rhold_sn = 1e-3"} <= set(master[0])
    assert "alter rhold_sp = 1e12" in master[2] and "alter rhold_mn = 1e12" in slave[2]
    assert "rhold_mp hold_master xcmldiv.mp 1e12 noisy=0" in deck["body"]
    assert "rhold_sp hold_slave div2p 1e12 noisy=0" in deck["body"]
    assert "deriv(v(xcmldiv.mp) - v(xcmldiv.mn))" in deck["before"]
    assert "alter vhold_master dc = $&master_middle" in deck["before"]

    # 1e-16 V^2/Hz over 5 and 8 V/ns
    assert np.allclose(timing["slave"][1], 1e-16 / 25e18)
    assert np.allclose(timing["master"][1], 1e-16 / 64e18)


def test_cmldiv_deck_that_fails_its_checks_fails(monkeypatch):
    print("a divider that passes the clock through, a latch off its swing, or a missing or doubled line")
    for log in (CMLDIV_LOG.replace("period 4e-10", "period 2e-10"),
                CMLDIV_LOG.replace("master_middle 0.85", "master_middle 1.1"),
                CMLDIV_LOG.replace("slave_middle 0.86", "slave_middle 0.3"),
                CMLDIV_LOG.replace("master_slew 8e9\n", ""),
                CMLDIV_LOG.replace("slave_slew 5e9", "slave_slew fast"),
                CMLDIV_LOG + "period 4e-10\n"):
        monkeypatch.setattr(budget, "phase_run", fake_phase_run(log))
        with pytest.raises(budget.BudgetError):
            budget.cmldiv_edge("unused", 1.0, 1.0)


def test_fabbuf_deck_holds_the_divider_outputs(monkeypatch):
    print("fabbuf: div2p and div2n held at their DC level for the noise, released for the transient")
    run = fake_noise_run("middle 0.87\nslew 4e9\n")
    monkeypatch.setattr(budget, "noise_run", run)
    timing = budget.fabbuf_edge("unused", 1.0, 1.0)
    deck = run.decks[0]
    assert deck["node"] == "xfabbuf.gn"
    assert "rholdp hold div2p 1e12 noisy=0" in deck["body"] and "rholdn hold div2n 1e12 noisy=0" in deck["body"]
    assert deck["before"].splitlines()[0] == "op"
    assert "alter vhold dc = $&middle" in deck["before"] and "alter rholdn = 1e-3" in deck["before"]
    assert deck["after"].index("alter rholdp = 1e12") < deck["after"].index("tran ")
    assert np.allclose(timing[1], 1e-16 / 16e18)


def test_fabbuf_deck_that_fails_its_checks_fails(monkeypatch):
    for log in ("middle 0.87\n", "slew 4e9\n", "middle 1.2\nslew 4e9\n", "middle garbled\nslew 4e9\n"):
        monkeypatch.setattr(budget, "noise_run", fake_noise_run(log))
        with pytest.raises(budget.BudgetError):
            budget.fabbuf_edge("unused", 1.0, 1.0)


# TSPC stages
TSPC_LOG = ("threshold_n2 0.50\nthreshold_x 0.50\nthreshold_xn 0.517\nthreshold_qb 0.511\n"
            "slew_n2 3e10\nslew_x 1.3e10\nslew_xn 1e10\nslew_qb 1.6e10\nperiod 1.6e-9\n")


def test_tspc_deck_takes_every_stage_of_the_active_edge(monkeypatch):
    print("tspc2 at 1.25 GHz: n2 from the clock with x low, x with the clock high, xn with x held, qb with xn held")
    run = fake_phase_run(TSPC_LOG)
    monkeypatch.setattr(budget, "phase_run", run)
    timing = budget.tspc_edge("unused", 2, 1.0)
    deck = run.decks[0]
    phases = deck["phases"]
    assert list(phases) == ["n2", "x", "xn", "qb"]
    assert "pulse(0 1 0.1n 40p 40p 3.6e-10 8e-10)" in deck["body"]
    for node in ("x", "n2", "xn"):
        assert f"rhold_{node} hold_{node} xtspc2.{node} 1e12 noisy=0" in deck["body"]
    assert "xnext qb 0" in deck["body"]
    assert "rhold_next hold_next xnext.x 1e-3 noisy=0" in deck["body"]
    assert deck["after"].index("alter rhold_next = 1e12") < deck["after"].index("tran 1p")

    n2, x, xn, qb = (phases[node] for node in ("n2", "x", "xn", "qb"))
    assert n2[1] == "xtspc2.n2" and "alter vhold_x dc = 0" in n2[0] and "dc vin 0 1 1m" in n2[0][-1]
    assert x[1] == "xtspc2.x" and "alter vin dc = 1" in x[0] and "dc vhold_n2 0 1 1m" in x[0][-1]
    assert xn[1] == "xtspc2.xn" and "alter vin dc = 0" in xn[0] and "dc vhold_x 0 1 1m" in xn[0][-1]
    assert qb[1] == "qb" and "dc vhold_xn 0 1 1m" in qb[0][-1] and "when v(qb)=0.5" in qb[0][-1]
    assert n2[2] == ["alter rhold_x = 1e12"] and qb[2] == ["alter rhold_xn = 1e12"]

    # Falling n2 and xn, rising x and qb, all from one transient
    assert "let slope_n2 = -deriv(v(xtspc2.n2))" in deck["after"]
    assert "let slope_x = deriv(v(xtspc2.x))" in deck["after"]
    assert "let slope_xn = -deriv(v(xtspc2.xn))" in deck["after"]
    assert "let slope_qb = deriv(v(qb))" in deck["after"]
    assert deck["after"].count("tran 1p") == 1
    for node, slew in (("n2", 3e10), ("x", 1.3e10), ("xn", 1e10), ("qb", 1.6e10)):
        assert np.allclose(timing[node][1], 1e-16 / slew ** 2)


def test_tspc1_takes_q_into_fabdrv_and_its_feedback_inverters(monkeypatch):
    run = fake_phase_run(TSPC_LOG.replace("period 1.6e-9", "threshold_q 0.51\nslew_q 1.2e10\nperiod 8e-10"))
    monkeypatch.setattr(budget, "phase_run", run)
    timing = budget.tspc_edge("unused", 1, 1.0)
    deck = run.decks[0]
    assert list(deck["phases"]) == ["n2", "x", "q", "xn", "qb"]
    assert deck["phases"]["q"][1] == "q"
    assert "xfabdrv q clk_fab" in deck["body"]
    assert "rhold_next hold_next xnext.x 1e-3" in deck["body"]
    assert "trig v(q) val=0.5 fall=2" in deck["after"]
    assert np.allclose(timing["q"][1], 1e-16 / 1.44e20)


def test_tspc_deck_that_does_not_divide_fails(monkeypatch):
    print("an output period of one input period, or none, is not a dividing transient")
    for log in (TSPC_LOG.replace("period 1.6e-9", "period 8e-10"), TSPC_LOG.replace("period 1.6e-9", ""),
                TSPC_LOG.replace("period 1.6e-9", "period garbled")):
        monkeypatch.setattr(budget, "phase_run", fake_phase_run(log))
        with pytest.raises(budget.BudgetError):
            budget.tspc_edge("unused", 2, 1.0)


def test_tspc_deck_with_a_bad_stage_fails(monkeypatch):
    print("a switching point outside the supply, or a missing slew, fails the stage")
    for log in (TSPC_LOG.replace("threshold_x 0.50", "threshold_x 0"),
                TSPC_LOG.replace("threshold_n2 0.50", "threshold_n2 1.0"),
                TSPC_LOG.replace("slew_qb 1.6e10\n", ""),
                TSPC_LOG.replace("slew_n2 3e10", "slew_n2 -3e10")):
        monkeypatch.setattr(budget, "phase_run", fake_phase_run(log))
        with pytest.raises(budget.BudgetError):
            budget.tspc_edge("unused", 2, 1.0)


def test_tspc_feedback_noise_gains_n_squared_in_band():
    print("flat tspc2 to tspc4 timing noise on the feedback edge, through N·H")
    for source in ("tspc_feedback", "tspc_feedback_dynamic", "tspc_feedback_qb"):
        noise = quiet_noise(**{source: flat_timing(1e-30)})
        densities = budget.fabric_densities(budget.GRID, CASE, FITS, noise, silent_oscillator())
        at_reference = budget.edge_phase(flat_timing(1e-30), CASE["reference"], CASE["reference"])
        ratio = densities[source] * 16 / at_reference
        print(f"  {source}: gain at 10 kHz {ratio[0]:.1f}, at 40 MHz {ratio[-1]:.2f}")
        assert ratio[0] == pytest.approx(32 ** 2, rel=1e-3)
        assert ratio[-1] < 32 ** 2 / 20
        assert np.max(densities["tspc_fabric"]) < 1e-20 * np.max(densities[source])


def test_tspc_fabric_noise_is_added_at_the_fabric_clock():
    print("flat tspc1 timing noise of 1e-30 s^2/Hz at the 1.25 GHz fabric clock")
    for source in ("tspc_fabric", "tspc_fabric_dynamic"):
        noise = quiet_noise(**{source: flat_timing(1e-30)})
        densities = budget.fabric_densities(budget.GRID, CASE, FITS, noise, silent_oscillator())
        expected = budget.edge_phase(flat_timing(1e-30), 1.25e9, 1.25e9)
        assert np.allclose(densities[source], expected, rtol=1e-9)
        assert np.max(densities["tspc_feedback"]) < 1e-20 * np.max(expected)


def every_divider_edge():
    edges = {"cmldiv_slave": flat_timing(1e-30), "cmldiv_master": flat_timing(2e-30)}
    for stage, nodes in budget.TSPC_NODES.items():
        edges.update({f"tspc{stage}_{node}": flat_timing(stage * 1e-30) for node in nodes})
    return edges


def test_divider_edges_are_grouped_by_where_they_land():
    print("unequal edges per stage: tspc1's q, n2 and x on the fabric edge, the rest on the feedback edge")
    sources = budget.divider_timing(every_divider_edge())
    assert set(sources) == set(budget.DIVIDER_SOURCES)
    expected = {"cmldiv": 1, "cmldiv_master": 2, "tspc_fabric": 1, "tspc_fabric_dynamic": 2,
                "tspc_feedback": 2 + 3 + 4, "tspc_feedback_dynamic": 2 * (2 + 3 + 4), "tspc_feedback_qb": 2 + 2 + 3 + 4}
    for source, units in expected.items():
        assert np.allclose(sources[source][1], units * 1e-30), source


def test_divider_edges_with_one_missing_fail():
    edges = every_divider_edge()
    del edges["tspc3_qb"]
    with pytest.raises(budget.BudgetError):
        budget.divider_timing(edges)


def test_sampled_pump_matches_a_time_domain_sampling():
    print("seeded white noise to 2.5 fref, gated by pulses and averaged per period, against the sum")
    generator = np.random.default_rng(7)
    steps, periods, density = 256, 2048, 1e-22
    period = 1 / REFERENCE
    step = period / steps
    width = 11 * step
    known = np.geomspace(1e3, 1e12, 400)
    gate = (np.arange(steps) < 11).astype(float)
    measured = []
    for top in (2.5 * REFERENCE, 0.4999 / step):
        powers = []
        for trial in range(4):
            noise = generator.standard_normal(steps * periods) * math.sqrt(density / 2 / step)
            spectrum = np.fft.rfft(noise)
            spectrum[np.fft.rfftfreq(len(noise), step) > top] = 0
            noise = np.fft.irfft(spectrum, len(noise))
            mean = (noise.reshape(periods, steps) * gate).sum(axis=1) * step / period
            power = 2 * period * np.abs(np.fft.rfft(mean - mean.mean())) ** 2 / periods
            powers.append(power[1:periods // 16].mean())
        expected = budget.sampled_pump((known, np.where(known < top, density, 0.0)), width, REFERENCE,
                                       np.array([1e5, 1e6]))[0]
        measured.append(np.mean(powers) / expected)
        print(f"  white to {top / 1e6:.0f} MHz: {np.mean(powers):.3e} A^2/Hz against {expected:.3e} from the sum")
    assert measured == pytest.approx([1.0, 1.0], rel=0.15)
