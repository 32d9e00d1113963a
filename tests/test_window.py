"""The window's start state and its checks of the run, with ngspice replaced by canned logs."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import window  # noqa: E402
from model.ngspice import figures  # noqa: E402


def levels(text):
    found = {}
    for line in text.splitlines():
        for item in line.split()[1:]:
            node, value = item.split("=")
            found[node[2:-1]] = float(value)
    return found


def test_start_state_latch_preset_and_bias():
    state = window.start_state(1.08, 0)
    ic = levels(state.splitlines()[0])
    assert ic == {"xo.rampa": 0, "xo.rampb": 0, "xo.xl.q": 1.08, "xo.xl.qb": 0, "xo.rsta": 0, "xo.rstb": 1.08}
    start = levels(state)
    assert start["xo.vbp"] == pytest.approx(0.52)
    assert start["xo.rtop"] == start["xo.xb.ncz"] == 0.46
    assert start["rng"] == 0 and window.start_state(1.32, 1).count("v(rng)=1.32") == 1


def test_start_state_delay_chains_alternate_to_a_high_output():
    start = levels(window.start_state(1.2, 0))
    for delay in ("xo.xda", "xo.xdb"):
        chain = [start[f"{delay}.d{stage}"] for stage in range(11)]
        assert chain == [1.2, 0] * 5 + [1.2]
    assert start["xo.rb"] == start["xo.sb"] == start["xo.rbc"] == start["xo.sbc"] == 1.2
    assert (start["xo.xca.off"], start["xo.xcb.off"]) == (0, 1.2)


@pytest.fixture
def canned(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.lib")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    decks = []

    def use(log):
        def simulate(deck, name, folder):
            decks.append(deck)
            return figures(log), log
        monkeypatch.setattr(window, "simulate", simulate)
        return decks
    return use


GOOD = "start_q = 1.2\nstart_qb = 0\nstart_rsta = 0\nperiod_ns = 31.25\nidd_ua = 70\n"


def test_window_figures_and_deck(canned, tmp_path):
    decks = canned(GOOD)
    result = window.window(32, 1.2, 27, folder=tmp_path)
    assert result["freq_mhz"] == pytest.approx(32.0)
    assert result["power_uw"] == pytest.approx(84.0)
    assert ".nodeset v(xo.xb.s)=0" in decks[0] and "v(xo.rstb)=1.2" in decks[0]


def test_window_fails_on_a_missing_start_node(canned, tmp_path):
    canned(GOOD + "Warning : Nodeset on non-existent node - xo.xda.d10, ignored\n")
    with pytest.raises(window.SimulationFailed, match="start-state node"):
        window.window(32, 1.2, 27, folder=tmp_path)


def test_window_fails_when_the_latch_left_its_preset(canned, tmp_path):
    canned(GOOD.replace("start_q = 1.2", "start_q = 2e-05").replace("start_qb = 0", "start_qb = 1.2"))
    with pytest.raises(window.SimulationFailed, match="did not start"):
        window.window(32, 1.2, 27, folder=tmp_path)
