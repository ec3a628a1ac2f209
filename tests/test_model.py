import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from benches import measure
from model import bench, linearity, noise, simulate, switching
from model.simulate import ModelError
from rawfile import write_raw


def describing(stage, amplitudes, samples=256):
    """Fundamental peak of a memoryless stage driven by cosines of the given peaks."""
    angle = 2 * np.pi * np.arange(samples) / samples
    return np.array([2 * np.mean(stage(amplitude * np.cos(angle)) * np.cos(angle))
                     for amplitude in amplitudes])


# switching coefficients

def test_a_cosine_has_half_its_peak_at_orders_one_and_minus_one():
    phase = 2 * np.pi * np.arange(32) / 32
    assert switching.harmonic(np.cos(phase + 0.3), 1) == pytest.approx(0.5 * np.exp(0.3j))
    assert abs(switching.harmonic(np.cos(phase), -1)) == pytest.approx(0.5)
    assert abs(switching.harmonic(np.cos(phase), 3)) == pytest.approx(0.0, abs=1e-12)


def test_a_square_wave_gives_two_over_pi():
    count = 4096
    square = np.where(np.arange(count) < count // 2, 1.0, -1.0)
    assert abs(switching.harmonic(square, 1)) == pytest.approx(2 / math.pi, rel=1e-6)
    assert abs(switching.harmonic(square, 3)) == pytest.approx(2 / (3 * math.pi), rel=1e-5)
    assert abs(switching.harmonic(square, 2)) == pytest.approx(0.0, abs=1e-12)


def test_harmonic_refuses_short_or_broken_waveforms():
    with pytest.raises(ModelError):
        switching.harmonic(np.ones(4), 1)
    with pytest.raises(ModelError):
        switching.harmonic(np.ones(16), 8)
    samples = np.ones(32)
    samples[3] = np.nan
    with pytest.raises(ModelError):
        switching.harmonic(samples, 1)


@pytest.mark.parametrize("shift", [0, 16])
def test_switching_function_takes_the_full_switch_in_either_half(shift):
    phase = 2 * np.pi * np.arange(32) / 32
    shape = np.tanh(0.3 * np.sin(phase) / 0.05)
    shape[8] = 1.02
    transfer = np.roll(-480.0 * (1 + 0.3j) * shape, shift)
    function, full = switching.switching_function(transfer)
    assert full == pytest.approx(-480.0 * (1 + 0.3j) * 1.02)
    assert np.max(np.abs(function)) == pytest.approx(1.0)
    assert np.allclose(function.imag, 0.0)


def test_switching_function_refuses_a_quad_that_never_commutates():
    with pytest.raises(ModelError):
        switching.switching_function(np.linspace(100.0, 500.0, 32))
    with pytest.raises(ModelError):
        switching.switching_function(np.zeros(32))


# conversion gain

def test_gain_from_a_known_transconductance_switching_and_load():
    assert linearity.conversion_gain_db(20e-3, 2 / math.pi, 600.0) == pytest.approx(
        20 * math.log10(0.02 * 600 * 2 / math.pi))
    assert linearity.conversion_gain_db(20e-3, 2 / math.pi, 600.0) == pytest.approx(17.66, abs=0.01)


def test_gain_of_a_square_switched_quad_from_its_static_phases():
    phase = 2 * np.pi * (np.arange(32) + 0.5) / 32
    transfer = 600.0 * np.sign(np.sin(phase))
    function, full = switching.switching_function(transfer)
    conversion = abs(switching.harmonic(function, 1))
    expected = (2 / 32) / math.sin(math.pi / 32)
    assert conversion == pytest.approx(expected)
    assert linearity.conversion_gain_db(10e-3, conversion, full) == pytest.approx(
        20 * math.log10(6.0 * expected))


def test_gain_refuses_a_dead_stage():
    with pytest.raises(ModelError):
        linearity.conversion_gain_db(0.0, 0.6, 500.0)


# compression polynomials and intercepts

def test_available_power_of_an_emf():
    assert linearity.emf_from_dbm(0.0) == pytest.approx(math.sqrt(0.4))
    assert linearity.dbm_from_emf(math.sqrt(0.4)) == pytest.approx(0.0)
    assert linearity.dbm_from_emf(2 * math.sqrt(0.4)) == pytest.approx(10 * math.log10(4))


def two_tones(stage, emf, one=5.14e9, two=5.16e9, phases=(0.3, -1.1)):
    """Phasors of two tones of peak emf (or of the given phasors) through a memoryless stage."""
    tones = emf if isinstance(emf, dict) else {1: emf * np.exp(1j * phases[0]), 2: emf * np.exp(1j * phases[1])}
    time = np.arange(5001) * 10e-12
    source = sum(np.real(tones[side] * np.exp(2j * np.pi * frequency * time))
                 for side, frequency in ((1, one), (2, two)))
    output = stage(source)
    pick = {1: one, 2: two, "lower": 2 * one - two, "upper": 2 * two - one}
    inputs = {side: complex(measure.phasor(time, source, pick[side])) for side in (1, 2)}
    outputs = {side: complex(measure.phasor(time, output, frequency)) for side, frequency in pick.items()}
    return inputs, outputs


def cubic_stage(a1, intercept_emf):
    a3 = -4 / 3 * a1 / intercept_emf ** 2
    return lambda x: a1 * x + a3 * x ** 3


def test_two_tone_coefficients_of_a_known_cubic():
    inputs, outputs = two_tones(cubic_stage(0.02, 0.5), linearity.emf_from_dbm(-40.0))
    linear, cubic = linearity.two_tone_coefficients(inputs, outputs)
    assert linear[1] == pytest.approx(0.02, rel=1e-3)
    assert linear[2] == pytest.approx(0.02, rel=1e-3)
    assert cubic["lower"] == pytest.approx(-4 / 3 * 0.02 / 0.25, rel=1e-6)
    assert cubic["upper"] == pytest.approx(-4 / 3 * 0.02 / 0.25, rel=1e-6)

    # 0.5 V peak emf from 50 ohm is 0.625 mW available per tone, -2.04 dBm
    assert linearity.two_tone_iip3_dbm(linear, cubic) == pytest.approx(-2.04, abs=0.01)


def test_an_expanding_cubic_has_the_same_intercept_and_the_other_sign():
    inputs, outputs = two_tones(lambda x: 0.02 * x + 4 / 3 * 0.02 / 0.25 * x ** 3, linearity.emf_from_dbm(-40.0))
    linear, cubic = linearity.two_tone_coefficients(inputs, outputs)
    assert cubic["lower"].real > 0
    assert linearity.two_tone_iip3_dbm(linear, cubic) == pytest.approx(-2.04, abs=0.01)


@pytest.mark.parametrize("lower, upper", [(2.0, 1.0), (1.0, 2.0)])
def test_the_intercept_takes_the_larger_product(lower, upper):
    linear = {1: 0.02, 2: 0.02}
    cubic = {"lower": -lower * 4 / 3 * 0.02 / 0.25, "upper": -upper * 4 / 3 * 0.02 / 0.25}
    assert linearity.two_tone_iip3_dbm(linear, cubic) == pytest.approx(-2.04 - 10 * math.log10(2), abs=0.01)


def test_two_tone_coefficients_refuse_a_missing_tone_or_product():
    inputs, outputs = two_tones(cubic_stage(0.02, 0.5), linearity.emf_from_dbm(-40.0))
    for side in (1, "upper"):
        broken = dict(outputs)
        del broken[side]
        with pytest.raises(ModelError):
            linearity.two_tone_coefficients(inputs, broken)
    with pytest.raises(ModelError):
        linearity.two_tone_coefficients({**inputs, 2: 0j}, outputs)
    with pytest.raises(ModelError):
        linearity.two_tone_coefficients(inputs, dict(outputs, lower=complex("nan")))


def test_cascade_of_two_cubics_matches_the_composed_stage():
    emf = linearity.emf_from_dbm(-46.0)
    conversion = 0.63
    first = cubic_stage(0.02, 0.6)
    second = cubic_stage(500.0, 2e-3)

    inputs, middle = two_tones(first, emf)
    stage_one = linearity.two_tone_coefficients(inputs, middle)
    tones = {side: middle[side] for side in (1, 2)}
    stage_two = linearity.two_tone_coefficients(*two_tones(lambda x: second(conversion * x), tones))
    linear, cubic = linearity.two_tone_cascade(stage_one, stage_two, {"lower": stage_two[0][1],
                                                                      "upper": stage_two[0][2]})

    whole = linearity.two_tone_coefficients(*two_tones(lambda x: second(conversion * first(x)), emf))
    assert abs(linear[1]) == pytest.approx(abs(whole[0][1]), rel=1e-3)
    assert linearity.two_tone_iip3_dbm(linear, cubic) == pytest.approx(
        linearity.two_tone_iip3_dbm(*whole), abs=0.02)

    # the second stage alone does not reach the whole chain's figure
    assert linearity.two_tone_iip3_dbm(*stage_one) > linearity.two_tone_iip3_dbm(*whole) + 0.5


def test_the_quad_law_switched_off_leaves_the_input_stage_intercept():
    first = ({1: 0.02, 2: 0.02}, {"lower": -4 / 3 * 0.02 / 0.25, "upper": -4 / 3 * 0.02 / 0.25})
    quiet = ({1: 300.0, 2: 300.0}, {"lower": 0.0, "upper": 0.0})
    at_products = {"lower": 300.0, "upper": 300.0}
    alone = linearity.two_tone_iip3_dbm(*first)
    assert linearity.two_tone_iip3_dbm(*linearity.two_tone_cascade(first, quiet, at_products)) == pytest.approx(alone)

    # a compressing quad as weak as the input stage, referred to the input, takes 3.01 dB off
    # the intercept, and an expanding one of the same size cancels the input stage's products
    referred = -4 / 3 * 300.0 / (0.5 * 0.02) ** 2
    compressing = ({1: 300.0, 2: 300.0}, {"lower": referred, "upper": referred})
    both = linearity.two_tone_iip3_dbm(*linearity.two_tone_cascade(first, compressing, at_products))
    assert both == pytest.approx(alone - 10 * math.log10(2), abs=1e-6)
    expanding = ({1: 300.0, 2: 300.0}, {"lower": -0.5 * referred, "upper": -0.5 * referred})
    cancelled = linearity.two_tone_iip3_dbm(*linearity.two_tone_cascade(first, expanding, at_products))
    assert cancelled == pytest.approx(alone + 10 * math.log10(2), abs=1e-6)


def test_a_stage_turned_by_a_quarter_period_adds_its_products_in_quadrature():
    first = ({1: 0.02, 2: 0.02}, {"lower": -4 / 3 * 0.02 / 0.25, "upper": -4 / 3 * 0.02 / 0.25})
    referred = 4 / 3 * 300.0 / (0.5 * 0.02) ** 2
    turned = ({1: 300.0, 2: 300.0}, {"lower": 1j * referred, "upper": 1j * referred})
    total = linearity.two_tone_iip3_dbm(*linearity.two_tone_cascade(first, turned, {"lower": 300.0, "upper": 300.0}))
    assert total == pytest.approx(linearity.two_tone_iip3_dbm(*first) - 10 * math.log10(math.sqrt(2)), abs=1e-6)


def test_p1db_of_a_cubic_lies_9_64_db_under_its_intercept():
    intercept_emf = 1.0
    a1 = 0.02
    a3 = -4 / 3 * a1 / intercept_emf ** 2
    powers = np.arange(-30.0, -2.0, 0.25)
    amplitudes = linearity.emf_from_dbm(powers)
    fundamentals = describing(lambda x: a1 * x + a3 * x ** 3, amplitudes)
    loss_db = 20 * np.log10(fundamentals / amplitudes / a1)
    expected = linearity.iip3_dbm(a1, a3) + 10 * math.log10(1 - 10 ** (-1 / 20))
    assert linearity.compression_dbm(powers, loss_db) == pytest.approx(expected, abs=0.02)
    assert expected == pytest.approx(linearity.iip3_dbm(a1, a3) - 9.64, abs=0.01)


def test_compression_refuses_a_stage_that_never_compresses():
    with pytest.raises(ModelError):
        linearity.compression_dbm([-30.0, -20.0, -10.0], [0.0, -0.1, -0.5])


# noise figure

def mixer_case(stage=0.0, quad=0.0, image=1.0):
    switching_coefficients = {1: 2 / math.pi, -1: image * 2 / math.pi,
                              3: 2 / (3 * math.pi), -3: 2 / (3 * math.pi)}
    source = noise.source_density() * 0.01 ** 2
    source_noise = {1: source, -1: source, 3: 0.0, -3: 0.0}
    stage_noise = {order: stage * source for order in switching_coefficients}
    return switching_coefficients, 500.0, stage_noise, source_noise, quad


def test_a_noiseless_mixer_with_equal_band_gains_is_3_01_db_single_sideband():
    case = mixer_case()
    assert noise.noise_figure_db(*case) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert noise.noise_figure_db(*case, signal=(1, -1)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("stage, quad", [(1.0, 0.0), (0.5, 1e-17), (0.0, 4e-17)])
def test_single_sideband_is_3_01_db_over_double_with_added_noise(stage, quad):
    case = mixer_case(stage, quad)
    difference = noise.noise_figure_db(*case) - noise.noise_figure_db(*case, signal=(1, -1))
    assert difference == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noise_figure_of_a_known_mixer():
    switching_coefficients, transimpedance, stage_noise, source_noise, _ = mixer_case(stage=1.0)
    source = source_noise[1]
    quad = abs(transimpedance * 2 / math.pi) ** 2 * source
    total = (abs(transimpedance) ** 2 * (abs(2 / math.pi) ** 2 * 4 * source
                                         + 2 * abs(2 / (3 * math.pi)) ** 2 * source) + quad)
    expected = 10 * math.log10(total / (abs(transimpedance * 2 / math.pi) ** 2 * source))
    assert noise.noise_figure_db(switching_coefficients, transimpedance, stage_noise, source_noise,
                                 quad) == pytest.approx(expected)
    assert expected == pytest.approx(10 * math.log10(5 + 2 / 9), abs=1e-9)


def test_a_weaker_image_lowers_the_single_sideband_figure():
    assert noise.noise_figure_db(*mixer_case(image=0.5)) < noise.noise_figure_db(*mixer_case())


def test_source_noise_is_4ktr_at_290_k():
    assert noise.source_density(50.0) == pytest.approx(8.005e-19, rel=1e-3)


def test_noise_figure_refuses_a_missing_sideband_or_negative_noise():
    switching_coefficients, transimpedance, stage_noise, source_noise, quad = mixer_case()
    del stage_noise[-3]
    with pytest.raises(ModelError):
        noise.noise_figure_db(switching_coefficients, transimpedance, stage_noise, source_noise, quad)
    with pytest.raises(ModelError):
        noise.noise_figure_db(*mixer_case(quad=-1e-15))


def test_noise_density_refuses_a_device_with_negative_noise():
    waves = {"frequency": np.array([150e6]), "onoise_spectrum": np.array([4e-9]),
             "onoise_r1": np.array([4e-9])}
    assert simulate.noise_density(waves) == pytest.approx(16e-18)
    waves["onoise_n.xm1.nsg13_hv_nmos"] = np.array([np.nan])
    with pytest.raises(ModelError):
        simulate.noise_density(waves)
    with pytest.raises(ModelError):
        simulate.noise_density({"onoise_spectrum": np.array([0.0])})


# simulations through a stand-in for ngspice

def fake_ngspice(monkeypatch, log="", code=0, raw=None):
    def run(command, cwd, stdout, stderr):
        stdout.write(log)
        if raw is not None:
            raw(cwd)
        return subprocess.CompletedProcess(command, code)
    monkeypatch.setattr(simulate.subprocess, "run", run)


def simulator(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    return simulate.Simulator(str(tmp_path), str(header), str(netlist))


def devices_raw(folder, rsil=1.0, nmos=1.0):
    kelvin = 300.15
    values = {"rsil": (600.0, rsil), "rppd": (1000.0, 1.0), "nmos": (14.0, nmos)}
    write_raw(os.path.join(folder, "devices_ac.raw"), {
        "frequency": np.array([150e6 + 0j]), "v(rsil_end)": np.array([600.0 + 0j]),
        "v(rppd_end)": np.array([1000.0 + 0j]), "v(nmos_drain)": np.array([14.0 + 0j])})
    for device, (resistance, share) in values.items():
        density = math.sqrt(share * 4 * noise.BOLTZMANN * kelvin * resistance)
        write_raw(os.path.join(folder, f"devices_{device}.raw"), {
            "frequency": np.array([150e6]), "onoise_spectrum": np.array([density])})


def test_device_noise_check_of_known_resistors(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, raw=devices_raw)
    shares = bench.check_device_noise(simulator(tmp_path), 300.15)
    assert shares == pytest.approx({"rsil": 1.0, "rppd": 1.0, "nmos": 1.0})
    assert (tmp_path / "model_devices.sp").read_text().startswith("model_devices")


@pytest.mark.parametrize("rsil, nmos", [(0.5, 1.0), (1.0, 0.3)])
def test_device_noise_check_fails_on_a_quiet_device(tmp_path, monkeypatch, rsil, nmos):
    fake_ngspice(monkeypatch, raw=lambda folder: devices_raw(folder, rsil, nmos))
    with pytest.raises(ModelError):
        bench.check_device_noise(simulator(tmp_path), 300.15)


def test_a_run_that_logs_an_error_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, log="Error: no such vector v(sense)\n", raw=devices_raw)
    with pytest.raises(ModelError, match="no such vector"):
        bench.check_device_noise(simulator(tmp_path), 300.15)


def test_a_failed_transient_operating_point_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, log="Warning: source stepping failed\nNote: Transient op started\n",
                 raw=devices_raw)
    with pytest.raises(ModelError):
        bench.check_device_noise(simulator(tmp_path), 300.15)


def test_a_singular_matrix_before_gmin_stepping_passes(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, log="Warning: singular matrix:  check node vb_quad\n", raw=devices_raw)
    assert bench.check_device_noise(simulator(tmp_path), 300.15)["rsil"] == pytest.approx(1.0)


def test_a_run_that_exits_non_zero_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, code=1, raw=devices_raw)
    with pytest.raises(ModelError):
        bench.check_device_noise(simulator(tmp_path), 300.15)


def test_a_missing_output_fails(tmp_path, monkeypatch):
    def some(folder):
        devices_raw(folder)
        os.remove(os.path.join(folder, "devices_nmos.raw"))
    fake_ngspice(monkeypatch, raw=some)
    with pytest.raises(ModelError, match="no waveform file"):
        bench.check_device_noise(simulator(tmp_path), 300.15)


def test_an_old_output_is_not_read_again(tmp_path, monkeypatch):
    devices_raw(str(tmp_path))
    fake_ngspice(monkeypatch)
    with pytest.raises(ModelError):
        bench.check_device_noise(simulator(tmp_path), 300.15)


def test_a_garbled_output_fails(tmp_path, monkeypatch):
    def garbled(folder):
        devices_raw(folder)
        path = os.path.join(folder, "devices_rppd.raw")
        with open(path, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data[:-4])
    fake_ngspice(monkeypatch, raw=garbled)
    with pytest.raises(ModelError):
        bench.check_device_noise(simulator(tmp_path), 300.15)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ModelError):
        simulate.Simulator(str(tmp_path), str(tmp_path / "header.spice"), str(tmp_path / "absent.spice"))


def test_a_deck_value_left_out_fails(tmp_path):
    with pytest.raises(ModelError, match="no value"):
        simulator(tmp_path).render("lo.sp", {"lowgain": 0})


# the command

def figures_case(**changes):
    high = {"gain_db": 15.66, "iip3_dbm": 1.2, "p1db_dbm": -9.3, "p1db_pin_dbm": -10.4, "nf_ssb_db": 11.3}
    low = {"gain_db": 6.78, "iip3_dbm": 5.5}
    high.update(changes)
    return {0: high, 1: low}


def test_the_command_prints_its_seven_figures(tmp_path, monkeypatch, capsys):
    ranges = figures_case()
    monkeypatch.setattr(bench, "check_device_noise", lambda simulator, kelvin: {"rsil": 1.0})
    monkeypatch.setattr(bench, "measure_range", lambda simulator, lowgain, with_noise: ranges[lowgain])
    simulator(tmp_path)
    code = bench.main(["--folder", str(tmp_path), "--header", str(tmp_path / "header.spice"),
                       "--netlist", str(tmp_path / "cells.spice"), "--temp", "27"])
    assert code == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert lines == ["gain_high_db = 15.6600", "gain_low_db = 6.7800", "iip3_low_dbm = 5.5000",
                     "iip3_high_dbm = 1.2000", "p1db_high_dbm = -9.3000", "p1db_pin_high_dbm = -10.4000",
                     "nf_ssb_high_db = 11.3000"]


def test_the_command_fails_on_a_figure_that_is_not_finite(tmp_path, monkeypatch, capsys):
    ranges = figures_case(nf_ssb_db=float("nan"))
    monkeypatch.setattr(bench, "check_device_noise", lambda simulator, kelvin: {"rsil": 1.0})
    monkeypatch.setattr(bench, "measure_range", lambda simulator, lowgain, with_noise: ranges[lowgain])
    simulator(tmp_path)
    code = bench.main(["--folder", str(tmp_path), "--header", str(tmp_path / "header.spice"),
                       "--netlist", str(tmp_path / "cells.spice"), "--temp", "27"])
    assert code == 1
    assert " = " not in capsys.readouterr().out


def test_the_command_fails_outside_a_run_folder(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "model:" in capsys.readouterr().err


def test_noise_shares_add_up_to_the_whole():
    shares = noise.noise_shares(*mixer_case(stage=1.0, quad=3e-17))
    assert sum(shares.values()) == pytest.approx(1.0)

    # the stage is as noisy as the source at the first order and adds the third orders alone
    first = 2 * (2 / math.pi) ** 2
    third = 2 * (2 / (3 * math.pi)) ** 2
    assert shares["stage"] == pytest.approx(shares["source"] * (first + third) / first)


# starting points and drive of the block decks

def test_nodeset_keeps_the_named_blocks_and_nodes_only():
    voltages = {"xquad.load_cm": 3.1, "xif.follow_c": 3.05, "xinput.e_cb": 0.2, "if_p": 2.0, "vcc": 3.3}
    lines = bench.nodeset(voltages, bench.QUAD_BLOCKS, bench.QUAD_NODES).splitlines()
    assert lines == [".nodeset v(if_p)=2", ".nodeset v(xif.follow_c)=3.05", ".nodeset v(xquad.load_cm)=3.1"]


def test_nodeset_refuses_a_solution_without_the_nodes():
    with pytest.raises(ModelError):
        bench.nodeset({"xother.n1": 1.0}, bench.QUAD_BLOCKS, bench.QUAD_NODES)


def test_node_voltages_leave_out_currents_and_the_sweep():
    waves = {"time": np.array([1e-9, 2e-9]), "if_p": np.array([2.0, 2.1]), "vvcc#branch": np.array([-5e-3, -5e-3])}
    assert bench.node_voltages(waves, 1) == {"if_p": 2.1}


@pytest.mark.parametrize("value", [2e-4 * np.exp(0.7j), -3e-5 + 1e-5j])
def test_drive_sources_reproduce_each_line_of_a_branch(value):
    one, two = bench.tone_frequencies()
    branches = {"a": {0.0: 5e-4 + 0j, one: value, two - one: 0.1 * value}}
    lines = bench.drive_sources(branches).splitlines()
    assert len(lines) == 2
    time = np.arange(5001) * 10e-12
    total = np.zeros_like(time)
    for line in lines:
        words = line.replace("(", " ").replace(")", " ").split()
        assert words[1:3] == ["branch_a", "0"]
        amplitude, frequency, phase = float(words[7]), float(words[8]), float(words[11])
        total += amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase))
    assert measure.phasor(time, total, one) == pytest.approx(value, rel=1e-6)
    assert measure.phasor(time, total, two - one) == pytest.approx(0.1 * value, rel=1e-6)


def test_branch_lines_of_a_known_current():
    time = np.arange(2001) * 10e-12
    current = 6e-4 + 2e-4 * np.cos(2 * np.pi * 5.15e9 * time + 0.5) + 3e-5 * np.cos(2 * np.pi * 10.3e9 * time)
    waves = {"time": time}
    lines = bench.branch_lines(waves, current, [5.15e9, 10.3e9])
    assert lines[0.0].real == pytest.approx(6e-4, rel=1e-9)
    assert lines[5.15e9] == pytest.approx(2e-4 * np.exp(0.5j), rel=1e-9)
    assert lines[10.3e9] == pytest.approx(3e-5, rel=1e-9)


def test_conversion_at_the_products_lies_on_the_line_through_the_tones():
    assert bench.at_products({1: 10.0 + 1j, 2: 9.0 + 2j}) == {"lower": 11.0 + 0j, "upper": 8.0 + 3j}


def test_the_conversion_deck_is_written_and_read(tmp_path, monkeypatch):
    one, two = bench.tone_frequencies()
    time = 5e-9 + np.arange(50001) * 1e-12
    branches = {name: {0.0: 5e-4 + 0j, one: sign * 1e-4 + 0j, two: sign * 1e-4 + 0j} for name, sign in (("a", 1), ("b", -1))}

    def raw(folder):
        drive = 1e-4 * (np.cos(2 * np.pi * one * time) + np.cos(2 * np.pi * two * time))
        output = 0.05 * (np.cos(2 * np.pi * 140e6 * time) + np.cos(2 * np.pi * 160e6 * time))
        output = output + 1e-5 * np.cos(2 * np.pi * 120e6 * time)
        write_raw(os.path.join(folder, "conversion_high_tones.raw"), {
            "time": time, "v(if_p)": 2 + output / 2, "v(if_n)": 2 - output / 2,
            "i(vsense_a)": 5e-4 + drive, "i(vsense_b)": 5e-4 - drive})
    fake_ngspice(monkeypatch, raw=raw)
    inputs, outputs = bench.conversion_tones(simulator(tmp_path), 0, "high", {"a": 4e-4, "b": 4.5e-4}, branches,
                                             {"if_p": 2.0})
    assert inputs[1] == pytest.approx(2e-4, rel=1e-6)
    assert outputs[1] == pytest.approx(0.05, rel=1e-6)
    assert outputs["lower"] == pytest.approx(1e-5, rel=1e-3)
    deck = (tmp_path / "model_conversion_high_tones.sp").read_text()
    assert deck.startswith("model_conversion")
    assert ".nodeset v(if_p)=2" in deck
    assert deck.count("ibranch_") == 4
    assert "ishift_a branch_a 0 dc 0.0001" in deck and "ishift_b branch_b 0 dc 5e-05" in deck


def test_the_if_line_of_each_compression_power(tmp_path, monkeypatch):
    time = 3e-9 + np.arange(10001) * 2e-12
    levels = {-30: 0.01, -11: 0.2}
    branches = {name: {0.0: 5e-4 + 0j, bench.RF_FREQUENCY: sign * 1e-4 + 0j} for name, sign in (("a", 1), ("b", -1))}

    def raw(folder):
        for power, level in levels.items():
            output = level * np.cos(2 * np.pi * bench.IF_FREQUENCY * time + 0.3)
            output = output + 0.5 * level * np.cos(2 * np.pi * bench.LO_FREQUENCY * time)
            write_raw(os.path.join(folder, f"conversion_high_{power}.raw"), {
                "time": time, "v(if_p)": 2 + output / 2, "v(if_n)": 2 - output / 2,
                "i(vsense_a)": np.full_like(time, 5e-4), "i(vsense_b)": np.full_like(time, 5e-4)})
    fake_ngspice(monkeypatch, raw=raw)
    voltages = bench.conversion_single(simulator(tmp_path), 0, "high", {"a": 5e-4, "b": 5e-4}, [branches, branches], [-30, -11],
                                       {"if_p": 2.0})
    assert voltages == pytest.approx([0.01, 0.2], rel=1e-6)
    for power in levels:
        deck = (tmp_path / f"model_conversion_high_{power}.sp").read_text()
        assert "save v(if_p) v(if_n) i(vsense_a) i(vsense_b)" in deck


def test_the_compression_powers_bracket_every_corner():
    powers = sorted(bench.COMPRESSION_POWERS)
    assert powers[0] <= -25
    for point in (-12.2, -9.6, -8.7):
        assert any(power < point - 1 for power in powers[1:]) and any(power > point + 1 for power in powers)


def test_every_input_transient_saves_what_it_reads_after_its_reset(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch)
    with pytest.raises(ModelError, match="no waveform file"):
        bench.input_stage(simulator(tmp_path), 0, "high", np.array([-30.0, -11.0]), {"rest": {"if_p": 2.0}},
                          with_noise=False)
    deck = (tmp_path / "model_input_high.sp").read_text()
    control = deck.split(".control")[1].splitlines()
    transients = [index for index, line in enumerate(control) if line.startswith("tran ")]
    assert len(transients) == 3
    for index in transients:
        since = control[max(i for i in range(index) if control[i] == "reset"):index]
        saved = [line.split()[1:] for line in since if line.startswith("save ")]
        read = control[index + 1].split()[1:]
        assert control[index + 1].startswith("linearize ") and saved == [read]
