# ------------------------------------------------------------------------------
# test_model.py : model bench parsing and fits, settling time
# ------------------------------------------------------------------------------

import os

import numpy as np
import pytest

from alpbuf_meas import model, settling

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")


def test_capacitors_of_the_top_cell():
    capacitors = model.top_capacitors(os.path.join(CASES, "top.sp"))
    assert [(name, node) for name, node, _ in capacitors] == [("XCsn", "sn2"), ("XCfn", "dp2")]


def test_capacitor_on_an_unknown_node_fails():
    with pytest.raises(model.ModelError):
        model.top_capacitors(os.path.join(CASES, "top_stray.sp"))


def test_missing_top_cell_fails():
    with pytest.raises(OSError):
        model.top_capacitors(os.path.join(CASES, "absent.sp"))


def test_blocks_read_per_common_mode():
    blocks = model.read_blocks(os.path.join(CASES, "blocks_two.dat"))
    assert len(blocks) == 2
    assert blocks[1]["z"][1] == pytest.approx(2000 - 20j)
    assert blocks[0]["t"][0] == pytest.approx(0.5)


def test_garbled_blocks_fail():
    with pytest.raises(model.ModelError):
        model.read_blocks(os.path.join(CASES, "blocks_garbled.dat"))


def test_folding_fit_recovers_known_node():
    frequency = np.logspace(3, 8, 11)
    s = 2j * np.pi * frequency
    go, gc, tau, capacitance = 20e-6, 1e-3, 25e-9, 3e-12
    admittance = go + gc * (1 + s * tau) / (1 + 2 * s * tau) + s * capacitance
    fit = model.fit_folding(frequency, admittance)
    assert fit[0] == pytest.approx(go, abs=5e-6)
    assert fit[1] == pytest.approx(gc, rel=0.03)
    assert fit[2] == pytest.approx(tau, rel=0.1)
    assert fit[3] == pytest.approx(capacitance, rel=0.05)
    assert fit[4:] == (1.0, 0.0)


def test_folding_fit_recovers_regulated_cascode():
    frequency = np.logspace(3, 8, 11)
    s = 2j * np.pi * frequency
    gc, gain, tau, capacitance = 1e-3, 30.0, 20e-9, 2e-12
    admittance = gc * (1 + gain / (1 + s * tau)) + s * capacitance
    fit = model.fit_folding(frequency, admittance)
    assert fit[0] == 0.0
    assert fit[1] == pytest.approx(gc, rel=0.05)
    assert fit[2] == pytest.approx(tau, rel=0.1)
    assert fit[3] == pytest.approx(capacitance, rel=0.05)
    assert fit[4] == 0.0
    assert fit[5] == pytest.approx(gain, rel=0.05)


def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 11e-6, 5501)
    tau = 100e-9
    out = np.where(time < settling.EDGE, 0.0, 1 - np.exp(-(time - settling.EDGE) / tau))
    assert settling.settle_time(time, out) == pytest.approx(tau * np.log(1000), rel=0.02)


def test_settle_time_falling_step():
    time = np.linspace(0, 11e-6, 5501)
    tau = 200e-9
    out = np.where(time < settling.EDGE, 1.0, np.exp(-(time - settling.EDGE) / tau))
    assert settling.settle_time(time, out) == pytest.approx(tau * np.log(1000), rel=0.02)


def test_output_that_never_settles_fails():
    time = np.linspace(0, 11e-6, 5501)
    out = 0.01 * np.sin(2 * np.pi * 5e6 * time) + 0.02 * (time > 10.99e-6)
    with pytest.raises(settling.SettlingError):
        settling.settle_time(time, out)


def test_short_or_broken_record_fails():
    with pytest.raises(settling.SettlingError):
        settling.settle_time([0, 1e-6], [0, 1])
    time = np.linspace(0, 11e-6, 100)
    out = np.ones(100)
    out[50] = np.nan
    with pytest.raises(settling.SettlingError):
        settling.settle_time(time, out)


def test_nearest_card_in_both_orders():
    cards = [{"vq": 0.1}, {"vq": 0.9}, {"vq": 1.7}]
    assert settling.nearest(cards, 1.6)["vq"] == 1.7
    assert settling.nearest(list(reversed(cards)), 0.2)["vq"] == 0.1


def test_steps_cover_range_both_ways():
    pairs = settling.steps(1.8)
    assert (0.1, 1.7) in pairs and (1.7, 0.1) in pairs
    assert len(pairs) == len(set(pairs)) == 12


def test_gate_entry_leading_capacitance_stays():
    assert model.gate_entry(1e-3, 2e-12) == (1e-3, 2e-12, 0.0)
    assert model.gate_entry(-1e-3, -2e-12) == (-1e-3, -2e-12, 0.0)


def test_gate_entry_lagging_capacitance_becomes_a_pole():
    g, c, tau = model.gate_entry(1113e-6, -1.32e-12)
    assert (g, c) == (1113e-6, 0.0)
    assert tau == pytest.approx(1.186e-9, rel=1e-3)
    g, c, tau = model.gate_entry(-1113e-6, 1.95e-12)
    assert tau == pytest.approx(1.752e-9, rel=1e-3)


def test_delay_fit_recovers_a_known_second_order():
    frequency = np.logspace(3, 8, 51)
    x = 2j * np.pi * frequency * model.T0
    ratio = (1 - 2.0 * x + 3.0 * x ** 2) / (1 + 5.0 * x + 4.0 * x ** 2)
    fit = model.fit_delay(ratio, frequency, band=(1e5, 1e8))
    assert [fit["da1"], fit["da2"], fit["db1"], fit["db2"]] == pytest.approx([-2.0, 3.0, 5.0, 4.0], rel=1e-3)
    assert np.allclose(model.delay(fit, frequency), ratio, rtol=1e-6)


def test_delay_fit_with_no_stable_second_order_falls_back_to_a_pole_and_zero():
    frequency = np.logspace(3, 8, 51)
    x = 2j * np.pi * frequency * model.T0
    # a right-half-plane pole pair: the fit must not keep it
    ratio = (1 + 1.0 * x) / (1 - 0.5 * x + 9.0 * x ** 2)
    fit = model.fit_delay(ratio, frequency, band=(1e5, 1e8))
    assert fit["db1"] > 0 and fit["db2"] > 0
    assert fit["da1"] - fit["da2"] == pytest.approx(1.0)
    assert fit["db1"] - fit["db2"] == pytest.approx(1.0)


def test_input_fit_recovers_known_capacitances():
    frequency = np.logspace(5, 8, 31)
    s = 2j * np.pi * frequency
    ccm, cid = 7e-12, 2e-12
    rho = s * cid / (1 / model.SOURCE + s * (cid + ccm))
    fit = model.fit_input(rho, frequency)
    assert fit["cin"] == pytest.approx(ccm, rel=1e-6)
    assert fit["cid"] == pytest.approx(cid, rel=1e-6)


def test_input_fit_with_no_swing_fails():
    frequency = np.logspace(5, 8, 31)
    with pytest.raises(model.ModelError):
        model.fit_input(np.zeros_like(frequency, dtype=complex), frequency)


def test_source_resistance_of_the_benches():
    for deck in (model.BLOCKS, model.OPENLOOP, model.MODEL_LOOP):
        assert model.source_resistance(deck) == model.SOURCE


def test_deck_without_source_fails():
    with pytest.raises(model.ModelError):
        model.source_resistance(os.path.join(CASES, "top.sp"))


def test_folding_delivery_held_at_zero_in_both_orders():
    assert model.folding_delivery({"cxt": -1e-12, "cxb": 2e-13}) == {"cxt": 0.0, "cxb": 2e-13}
    assert model.folding_delivery({"cxt": 2e-13, "cxb": -1e-12}) == {"cxt": 2e-13, "cxb": 0.0}


def test_folding_delivery_without_its_figure_fails():
    with pytest.raises(KeyError):
        model.folding_delivery({"cxt": 1e-13})
