import numpy as np
import pytest

from lotrim import bench, deck

FEEDTHROUGH = {"i": (-31 + 2j) * 1e-3, "q": (2 + 31j) * 1e-3}
UNIT = {"i": (1e-3, 1e-3j), "q": (1e-3j, -1e-3)}


class Corner:
    """Stands in for a signoff corner; the benches read its supply, model cards and netlist, and move its point."""
    vdd = 1.2
    header = "* tt temp=85 vdd=1.08\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n"

    def __init__(self, folder):
        self.netlist = folder / "cells.fingers.spice"
        if not self.netlist.exists():
            self.netlist.write_text("* extracted core\n")

    def at(self, vdd, temp):
        return self


@pytest.fixture(autouse=True)
def trims(monkeypatch, tmp_path):
    """Every test keeps its shared trims apart from the project's."""
    monkeypatch.setattr(bench, "TRIMS", tmp_path / "trims")
    return tmp_path / "trims"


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
def test_every_bench_prints_its_figures(monkeypatch, capsys, tmp_path, name):
    monkeypatch.setattr(bench.Trim, "simulate", linear_tripler)
    bench.BENCHES[name](Corner(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_lsb"]) == 0.0
    assert float(printed["hrr1_db"]) > 25
    assert float(printed["phase_err_deg"]) < 1e-6


class Stage:
    """A held point whose coupled output stages give out_i = 6 sum_i + sum_q + 2j mV and
    out_q = -j sum_i + 5 sum_q + 1 mV at fo."""

    def __init__(self):
        self.codes = []

    def measure(self, codes, frequency, name):
        self.codes.append(dict(codes))
        residual = {"i": (codes[deck.MAIN["i"]] + 30) * 1e-3, "q": (codes[deck.MAIN["q"]] - 30) * 1e-3}
        output = {"i": 6 * residual["i"] + residual["q"] + 2e-3j, "q": -1j * residual["i"] + 5 * residual["q"] + 1e-3}
        return {"residual": residual, "output": output}


def test_split_separates_carried_and_made_fundamental():
    held_point = Stage()
    codes = {deck.MAIN["i"]: -32, deck.SECOND["i"]: 3, deck.MAIN["q"]: 27, deck.SECOND["q"]: -1}
    parts = bench.split(held_point, codes, held_point.measure(codes, bench.TRIM_FREQUENCY, "held"))
    assert parts["i"] == (pytest.approx(-15e-3), pytest.approx(2e-3j))
    assert parts["q"] == (pytest.approx(-15e-3 + 2e-3j), pytest.approx(1e-3))

    # One path's main-axis code steps towards zero at a time, and the second axes stay
    assert held_point.codes[1] == {deck.MAIN["i"]: -28, deck.SECOND["i"]: 3, deck.MAIN["q"]: 27, deck.SECOND["q"]: -1}
    assert held_point.codes[2] == {deck.MAIN["i"]: -32, deck.SECOND["i"]: 3, deck.MAIN["q"]: 23, deck.SECOND["q"]: -1}


def test_split_refuses_runs_that_do_not_tell_the_gains_apart():
    with pytest.raises(ValueError):
        bench.solve.stage([[1e-3], [1e-3]], [6e-3, 7e-3])
    with pytest.raises(ValueError):
        bench.solve.stage([[1e-3, 2e-3], [2e-3, 4e-3], [3e-3, 6e-3]], [1, 2, 3])
    with pytest.raises(ValueError):
        bench.solve.stage([[1e-3, 0]], [1])


def test_held_prints_the_made_fundamental(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(bench.Trim, "simulate", linear_tripler)
    bench.held(Corner(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for path in bench.PATHS:
        assert float(printed[f"hrr1_made_{path}_db"]) == pytest.approx(20 * np.log10(0.4 / 2e-3), abs=1e-3)


def test_held_points_of_a_process_share_one_trim(monkeypatch, capsys, tmp_path, trims):
    monkeypatch.setattr(bench.Trim, "simulate", linear_tripler)
    bench.held(Corner(tmp_path))
    first = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    bench.held(Corner(tmp_path))
    second = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert (first["trim_reused"], second["trim_reused"]) == ("0", "1")
    assert int(second["transients"]) < int(first["transients"])
    assert {name: value for name, value in first.items() if name not in ("trim_reused", "transients")} == \
        {name: value for name, value in second.items() if name not in ("trim_reused", "transients")}
    assert len(list(trims.glob("*.pickle"))) == 1


def test_another_netlist_or_point_trims_again(monkeypatch, tmp_path, trims):
    monkeypatch.setattr(bench.Trim, "simulate", linear_tripler)
    corner = Corner(tmp_path)
    assert not bench.shared_trim(corner)[1]
    assert bench.shared_trim(corner)[1]
    corner.header = corner.header.replace("temp=85 vdd=1.08", "temp=-40 vdd=1.32")  # another held point's title
    assert bench.shared_trim(corner)[1]
    corner.netlist.write_text("* extracted core with a planted fault\n")
    assert not bench.shared_trim(corner)[1]
    corner.header = corner.header.replace("mos_tt", "mos_ss")
    assert not bench.shared_trim(corner)[1]
    assert len(list(trims.glob("*.pickle"))) == 3


def test_a_failed_trim_keeps_nothing(monkeypatch, tmp_path, trims):
    def failing(self, run):
        raise deck.SimulationError("ngspice stopped")
    monkeypatch.setattr(bench.Trim, "simulate", failing)
    with pytest.raises(deck.SimulationError):
        bench.shared_trim(Corner(tmp_path))
    assert not list(trims.glob("*.pickle"))
