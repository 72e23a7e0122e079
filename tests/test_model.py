import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
from parameters import Parameters  # noqa: E402
from vitra_model import Model, cmfb_held, gain_error, sampled_difference  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def ideal(i_d=40e-9, di_b=36e-9, step_per_ff=0.1e-3, camp=0.0, cmp=0.0, idac=0.0, edge_offset=0.0):
    """The plan's converter: 8 pF, 0.1 mV of V_d per fF and edge, flat DAC currents, white noise."""
    frequency = np.logspace(0, 8, 161)
    dc = np.array([-200.0, -100.0, 0.0, 100.0, 200.0])
    return Parameters(
        corner="tt",
        capacitance=8e-12,
        edge_dc_ff=dc,
        edge_step=step_per_ff * (dc - edge_offset),
        node_voltage=np.array([0.5, 1.3]),
        i_d=np.array([i_d, i_d]),
        di_b=np.array([di_b, di_b]),
        common_mode=0.9,
        cmp_delay=60e-9,
        frequency=frequency,
        noise_chopped={"camp": np.full_like(frequency, camp)},
        noise_direct={"idac": np.full_like(frequency, idac)},
        cmp_frequency=frequency,
        cmp_noise=np.full_like(frequency, cmp),
    )


def test_plan_transfer():
    model = Model(ideal())
    assert model.pulse(200) == pytest.approx(8e-6, rel=1e-6)
    assert model.pulse(-200) == pytest.approx(-8e-6, rel=1e-6)
    assert model.pulse(50) == pytest.approx(2e-6, rel=1e-6)
    assert model.gain() == pytest.approx(40.0, rel=1e-6)
    assert model.charge_gain() == pytest.approx(0.5, rel=1e-6)
    assert model.nonlinearity() == pytest.approx(0.0, abs=1e-6)
    assert model.ramp() == pytest.approx(9.5e3, rel=1e-6)


def test_steering_charge_is_odd_and_shortens_both_signs():
    # -40 fC a conversion at 200 fF is 12.5 fF of dC at 3.2 fC/fF: 7.5 us instead of 8
    parameters = ideal()
    parameters.steer_dc_ff = np.array([100.0, 200.0])
    parameters.steer_charge = np.array([-20e-15, -40e-15])
    model = Model(parameters)
    assert model.pulse(200) == pytest.approx(7.5e-6, rel=1e-6)
    assert model.pulse(-200) == pytest.approx(-7.5e-6, rel=1e-6)
    assert model.pulse(50) == pytest.approx(1.875e-6, rel=1e-6)
    assert model.steer_ff() == pytest.approx(-12.5, rel=1e-6)
    assert Model(ideal()).steer_ff() == 0.0


def test_swaps_close_the_conversion():
    # 20 mV a step at 200 fF and 4 nA x 10 us / 8 pF = 5 mV a half window; the pulse takes
    # the three steps before it and its own, less the I_D - dI_B of its 8 us
    swaps = Model(ideal()).swaps(200)
    assert swaps["tau"] == pytest.approx(8e-6, rel=1e-6)
    assert swaps["v30"] == pytest.approx(1e-3, rel=1e-6)
    assert swaps["v0"] == pytest.approx(16e-3, rel=1e-6)
    assert swaps["v10"] == pytest.approx(31e-3, rel=1e-6)
    assert swaps["v20"] == pytest.approx(56e-3, rel=1e-6)
    ramp = (40e-9 + 36e-9) / 8e-12
    assert swaps["v20"] + 20e-3 - ramp * swaps["tau"] == pytest.approx(0.0, abs=1e-9)


def test_half_the_dac_current_doubles_the_pulse():
    assert Model(ideal(i_d=20e-9, di_b=18e-9)).pulse(100) == pytest.approx(8e-6, rel=1e-6)


def test_past_half_a_window_the_gain_follows_db():
    # 4 Q_edge = 960 fC at 300 fF; I_D leaves 20 us x 40 nA and dI_B the rest over 2 tau - 20 us
    tau = (960e-15 - 20e-6 * (40e-9 - 36e-9)) / (2 * 36e-9)
    assert Model(ideal()).pulse(300) == pytest.approx(tau, rel=1e-6)
    assert Model(ideal()).pulse(-300) == pytest.approx(-tau, rel=1e-6)


def test_offset_sign():
    assert Model(ideal(edge_offset=7.0)).offset() == pytest.approx(7.0, abs=1e-6)
    assert Model(ideal(edge_offset=-7.0)).offset() == pytest.approx(-7.0, abs=1e-6)


def test_sign_margin():
    # 1 mV edge, 9.5 mV/us for 60 ns, 4 nA for the 0.4 us pulse of 10 fF
    expected = 1e-3 - 9.5e3 * 60e-9 - 4e-9 * 0.4e-6 / 8e-12
    assert Model(ideal()).sign_margin() == pytest.approx(expected, rel=1e-6)


def test_fold_keeps_white_noise_and_moves_flicker():
    model = Model(ideal())
    white = np.full_like(model.p.frequency, 1e-24)
    assert np.allclose(model.fold(white), 1e-24, rtol=1e-3)
    flicker = 1e-20 / model.p.frequency
    folded = model.fold(flicker)
    # at 1 kHz the fold sees 1/f near 50 kHz and above, a small part of the density at 1 kHz
    at_1k = np.interp(1e3, model.band(), folded)
    assert at_1k < 1e-20 / 1e3 / 10
    assert at_1k == pytest.approx(8 / math.pi ** 2 * 1e-20 / 50e3, rel=0.1)


def test_white_charge_noise_is_s_t_over_2():
    model = Model(ideal())
    white = np.full_like(model.p.frequency, 1e-24)
    assert model.charge_noise(white, True) == pytest.approx(1e-24 * 40e-6 / 2, rel=0.01)
    assert model.charge_noise(white, False) == pytest.approx(1e-24 * 40e-6 / 2, rel=0.01)


def test_resolution_of_a_known_camp_noise():
    # S T / 2 = 2e-23 C^2 per conversion: q_n = 4.47 fC, tau_n = q_n / 80 nA, over 40 ns/fF
    model = Model(ideal(camp=1e-18))
    total, parts = model.resolution()
    expected = math.sqrt(1e-18 * 40e-6 / 2) / 80e-9 * 1e9 / 40.0
    assert parts["camp"] == pytest.approx(expected, rel=0.01)
    assert total == pytest.approx(expected, rel=0.01)
    assert Model(ideal(camp=4e-18)).resolution()[0] == pytest.approx(2 * expected, rel=0.01)


def test_comparator_noise_on_the_ramp():
    # white to 100 MHz: difference of two samples 2 S B, over 9.5 mV/us and 40 ns/fF
    density = 1e-14
    model = Model(ideal(cmp=density))
    assert sampled_difference(model.p.cmp_frequency, model.p.cmp_noise) == pytest.approx(2 * density * 1e8, rel=0.01)
    expected = math.sqrt(2 * density * 1e8) / 9.5e3 * 1e9 / 40.0
    assert model.resolution()[1]["cmp"] == pytest.approx(expected, rel=0.01)


def test_sampled_difference_removes_slow_noise():
    frequency = np.logspace(0, 8, 161)
    slow = np.where(frequency < 100, 1e-10, 1e-30)
    assert sampled_difference(frequency, slow) < 1e-10 * 100 * 0.01


def test_gain_error_in_both_orders():
    assert gain_error(41.0, 40.0) == pytest.approx(2.5)
    assert gain_error(39.0, 40.0) == pytest.approx(2.5)
    assert gain_error(80.0, 40.0) == pytest.approx(100.0)
    for model_gain, transistor_gain in ((40.0, 0.0), (40.0, math.nan), (math.nan, 40.0), (40.0, -40.0)):
        with pytest.raises(ValueError):
            gain_error(model_gain, transistor_gain)


def test_cmfb_held_by_node_capacitance():
    assert cmfb_held(9.21e-12, 9.14e-12)
    assert cmfb_held(9.14e-12, 9.21e-12)
    assert not cmfb_held(15.6e-12, 9.14e-12)
    # a capacitance read at half its value, as a factor of 2 in the transimpedance would give
    assert not cmfb_held(4.57e-12, 9.14e-12)
    for capacitance, reference in ((9e-12, 0.0), (math.nan, 9e-12), (-9e-12, 9e-12)):
        with pytest.raises(ValueError):
            cmfb_held(capacitance, reference)


def test_steps_per_edge_cancel_the_chopped_current():
    time = np.linspace(0, 220e-6, 22001)
    dc_levels = np.array([-200.0, -100.0, 0.0, 100.0, 200.0])
    segment = np.clip((time - 20e-6) // 40e-6, 0, 4).astype(int)
    dcf = dc_levels[segment]
    since = time - (20e-6 + 40e-6 * segment)
    # reset until 9 us into a segment, then edges at 10.1, 20.1 and 30.1 us
    step = 0.1e-3 * dcf * ((since > 10.1e-6).astype(float) + (since > 20.1e-6) + (since > 30.1e-6))
    # a chopped current that moves V_d by +-0.5 mV in each half period, from the reset's release
    chop = np.where((since % 20e-6) < 10e-6, 1.0, -1.0)
    ramp = np.concatenate([[0.0], np.cumsum(chop[1:] * 50.0 * np.diff(time))])
    released = np.array([np.interp(20e-6 + 40e-6 * index + 9e-6, time, ramp) for index in range(5)])
    drift = ramp - released[segment]
    vd = np.where(since > 9e-6, step + drift, 0.0)
    dc, steps = blocks.steps_per_edge(time, vd, dcf)
    assert list(dc) == list(dc_levels)
    assert np.allclose(steps, 0.1e-3 * dc_levels, atol=1e-6)
    # the plain mean of the three steps keeps a third of the chopped term
    assert not np.allclose(np.diff(np.interp(20e-6 + np.array([9.95, 19.95, 29.95, 39.9]) * 1e-6, time, vd)),
                           0.1e-3 * dc_levels[0], atol=1e-5)
    with pytest.raises(blocks.SimulationError, match="covers"):
        blocks.steps_per_edge(time[:11000], vd[:11000], dcf[:11000])


def test_raw_reader_and_noise_sources():
    vectors = blocks.read_raw(CASES / "noise.raw")
    assert list(vectors["frequency"]) == [1.0, 10.0]
    devices = blocks.noise_sources(vectors)
    assert set(devices) == {"x1.msky130_fd_pr__nfet_01v8", "x2.rbody", "rload"}
    assert devices["x1.msky130_fd_pr__nfet_01v8"] == pytest.approx([3e-12, 3e-13])
    assert devices["x2.rbody"] == pytest.approx([2e-12, 2e-12])


def test_a_lost_device_or_garbled_raw_fails(tmp_path):
    text = (CASES / "noise.raw").read_text()
    lost = tmp_path / "lost.raw"
    lost.write_text(text.replace("onoise_rload_thermal", "onoise_rload_extra"))
    with pytest.raises(blocks.SimulationError):
        blocks.noise_sources(blocks.read_raw(lost))
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("\n", 3)[0])
    with pytest.raises(blocks.SimulationError, match="values"):
        blocks.read_raw(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("Values:", "Numbers:"))
    with pytest.raises(blocks.SimulationError, match="not an ngspice"):
        blocks.read_raw(garbled)
    with pytest.raises(blocks.SimulationError, match="no such file"):
        blocks.read_raw(tmp_path / "absent.raw")


def test_printed_figures_must_all_be_there():
    log = "noise\nvcm = 0.9064\nzt_1khz = 3.87e+07\n"
    assert blocks.printed(log, ("vcm", "zt_1khz")) == {"vcm": [0.9064], "zt_1khz": [3.87e7]}
    with pytest.raises(blocks.SimulationError, match="zt_1khz"):
        blocks.printed("vcm = 0.9\n", ("vcm", "zt_1khz"))
    with pytest.raises(blocks.SimulationError, match="not a number"):
        blocks.printed("vcm = nope\nzt_1khz = 1\n", ("vcm", "zt_1khz"))


def test_devices_on_the_outputs_are_found():
    netlist = (".subckt camp vdd vss inx inr ibias chop outp outn\n"
               "X1 outp vc casp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4\n"
               "X2 vdd outn tailn vss sky130_fd_pr__nfet_01v8_lvt w=1\n+ l=4\n"
               "X3 dx chopt casn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends camp\n")
    nets = blocks.subcircuit_nets(netlist, "camp")
    assert [name for name, found in nets.items() if {"outp", "outn"} & set(found[:3])] == ["x1", "x2"]
    with pytest.raises(blocks.SimulationError, match="no complete subcircuit"):
        blocks.subcircuit_nets(netlist.replace(".ends camp", ""), "camp")


def test_every_poly_resistor_must_make_noise():
    cells = (".subckt bias_beta vdd vss ib_ca ib_cmp\n"
             "XR1 rtop r12 vss sky130_fd_pr__res_high_po w=0.35 l=70\n"
             "XR9 vss vss vss sky130_fd_pr__res_high_po_0p35 l=70\n"
             "XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1\n.ends bias_beta\n")
    instances = {"xbias": "bias_beta"}
    frequency = np.array([1.0, 1e6])
    noisy = {"xbias.xr1.rbody": np.array([1e-12, 1e-12]), "xbias.xr1.rhead": np.array([1e-13, 1e-13])}
    # the dummy piece XR9 makes no noise and is not counted
    assert blocks.silent_resistors(cells, noisy, frequency, instances) == 1
    silent = dict(noisy, **{"xbias.xr1.rhead": np.zeros(2)})
    with pytest.raises(blocks.SimulationError, match="xbias.xr1"):
        blocks.silent_resistors(cells, silent, frequency, instances)
    with pytest.raises(blocks.SimulationError, match="xbias.xr1"):
        blocks.silent_resistors(cells, {}, frequency, instances)


def test_compose_sets_a_parameter_after_the_decks_own(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include old.spice\n.param code=10\nV1 a 0 {code}\n.control\nop\n.endc\n.end\n")
    text = blocks.compose(deck, tmp_path / "h.spice", tmp_path / "n.spice", params={"code": 3})
    lines = text.splitlines()
    assert lines[0] == "title" and "old.spice" not in text
    assert lines.index(".param code=3") > lines.index(".param code=10")
    assert lines.index(".param code=3") < lines.index(".control") < lines.index("set num_threads=1")
    deck.write_text("title\nV1 a 0 1\n.end\n")
    with pytest.raises(blocks.SimulationError, match="no .control"):
        blocks.compose(deck, tmp_path / "h.spice", tmp_path / "n.spice")
