import numpy as np
import pytest

from lotrim import bench, deck

FEEDTHROUGH = {"i": (-31 + 2j) * 1e-3, "q": (2 + 31j) * 1e-3}
UNIT = {"i": (1e-3, 1e-3j), "q": (1e-3j, -1e-3)}


class Corner:
    """Stands in for a signoff corner; the benches only read its supply and move its point."""
    vdd = 1.2

    def at(self, vdd, temp):
        return self


def linear_tripler(self, run):
    """Phasors of a tripler whose summing node is linear in the code and whose output stage adds
    a fundamental of its own, in place of a transient."""
    self.transients += 1
    found = []
    for segment in run.segments:
        phasors = {"supply": np.array([10e-3] + [0.0] * 10, complex)}
        for path, turn in (("i", 1), ("q", 1j)):
            main, second = segment.codes.get(deck.MAIN[path], 0), segment.codes.get(deck.SECOND[path], 0)
            fundamental = FEEDTHROUGH[path] + main * UNIT[path][0] + second * UNIT[path][1]
            summing, output, lo = (np.zeros(11, complex) for _ in range(3))
            summing[1], summing[3] = fundamental, 20e-3 * turn
            output[1], output[2], output[3] = 6 * fundamental + 2e-3, 10e-3, 0.4 * turn
            lo[1] = 0.3 * np.conj(turn)
            phasors.update({f"sum_{path}": summing, f"out_{path}": output, f"lo_{path}": lo})
        found.append(phasors)
    return found


@pytest.mark.parametrize("name", sorted(bench.BENCHES))
def test_every_bench_prints_its_figures(monkeypatch, capsys, name):
    monkeypatch.setattr(bench.Trim, "simulate", linear_tripler)
    bench.BENCHES[name](Corner())
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_lsb"]) == 0.0
    assert float(printed["hrr1_db"]) > 25
    assert float(printed["phase_err_deg"]) < 1e-6


def test_output_null_takes_the_latest_run_an_lsb_away():
    def run(name, residual_i, residual_q):
        return ({}, {"name": name, "residual": {"i": residual_i, "q": residual_q}})

    # path I stood in the last run and path Q moved by less than an LSB
    tried = [run("verify", 8e-3, 9e-3j), run("refine1", 3e-3, 2e-3j), run("refine2", 1.5e-3j, 0.8e-3j),
             run("refine3", 1.5e-3j, 0.2e-3j)]
    assert bench.distant_run(tried, "i", 1e-3)["name"] == "refine1"
    assert bench.distant_run(tried, "q", 1e-3)["name"] == "refine1"
    # and the other way round
    tried[-1] = run("refine3", 0.2e-3j, 1.2e-3)
    assert bench.distant_run(tried, "i", 1e-3)["name"] == "refine2"
    assert bench.distant_run(tried, "q", 1e-3)["name"] == "refine2"
    assert bench.distant_run(tried[:1], "i", 1e-3) is None
    assert bench.distant_run(tried, "i", 1.0) is None
