"""Tail start bench on a stand-in tail of known time constant"""

import math

import pytest

from menflat import spice

BENCH = spice.ROOT / "bench" / "blocks" / "vco_tail_start.spice"
TAU = 2e-6
FINAL = 4e-3

# Each drain sinks half of a first-order rise that starts with the bias step at 51 ns, with or without the bypass.
STANDIN = """.subckt vco outp outn ibias clamp vdd vss
rdiode ibias vss 10k
bp outp vss i={level}*(1-exp(-max(time-51n,0)/{tau}))
bn outn vss i={level}*(1-exp(-max(time-51n,0)/{tau}))
.ends
"""


def run_bench(folder, level):
    body = ".param vdd=1.2\n" + STANDIN.format(level=level, tau=TAU) + BENCH.read_text()
    print(f"running the tail start bench on a stand-in of {level * 2e3:g} mA", flush=True)
    return spice.run(f"* tail start on a stand-in\n{body}\n.end\n", folder, "tail_start")


def figure(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise AssertionError(f"no {name} in the log")


def test_times_of_a_first_order_rise(tmp_path):
    log = run_bench(tmp_path, FINAL / 2)
    assert figure(log, "tail_final") == pytest.approx(FINAL, rel=1e-6)
    assert figure(log, "tail_start_50") == pytest.approx(TAU * math.log(2), rel=0.01)
    assert figure(log, "tail_start_90") == pytest.approx(TAU * math.log(10), rel=0.01)
    assert figure(log, "tail_start_99") == pytest.approx(TAU * math.log(100), rel=0.01)
    assert figure(log, "bypass_start_90") == pytest.approx(TAU * math.log(10), rel=0.01)
    assert figure(log, "bypass_start_999") == pytest.approx(TAU * math.log(1000), rel=0.01)
    assert figure(log, "bypass_excess") == pytest.approx(0.0, abs=1e-6)


def test_a_tail_that_never_starts_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_bench(tmp_path, 0.0)
