import math
import os
import shutil

import numpy as np
import pytest

import measure
from measure import MeasureError
from rawfile import write_raw

CASES = os.path.join(os.path.dirname(__file__), "cases")


def grid(span=20e-9, step=1e-12):
    return np.arange(int(round(span / step)) + 1) * step


# quadrature amplitude

def test_quadrature_amplitude_of_a_known_line():
    time = grid()
    values = 0.3 * np.sin(2 * math.pi * 150e6 * time + 0.7) + 0.05 * np.cos(2 * math.pi * 5e9 * time) + 1.2
    assert measure.quadrature_amplitude(time, values, 150e6) == pytest.approx(0.3, rel=1e-6)
    assert measure.quadrature_amplitude(time, values, 5e9) == pytest.approx(0.05, rel=1e-6)


def test_quadrature_amplitude_refuses_a_broken_period():
    time = grid(span=21e-9)
    with pytest.raises(MeasureError):
        measure.quadrature_amplitude(time, np.sin(2 * math.pi * 150e6 * time), 150e6)


def test_quadrature_amplitude_refuses_an_uneven_grid():
    time = grid()
    time[5] += 0.5e-12
    with pytest.raises(MeasureError):
        measure.quadrature_amplitude(time, np.sin(2 * math.pi * 150e6 * time), 150e6)


# spectral margin

@pytest.mark.parametrize("spur, expected", [(0.01, 40.0), (0.1, 20.0)])
def test_line_margin_against_the_largest_spur(spur, expected):
    time = grid()
    values = (np.sin(2 * math.pi * 150e6 * time) + spur * np.sin(2 * math.pi * 5e9 * time)
              + 0.5 * spur * np.sin(2 * math.pi * 300e6 * time) + 3.0)
    assert measure.line_margin_db(time, values, 150e6, 10e9) == pytest.approx(expected, abs=1e-6)


def test_line_margin_ignores_lines_above_the_limit():
    time = grid()
    values = np.sin(2 * math.pi * 150e6 * time) + 0.5 * np.sin(2 * math.pi * 12e9 * time)
    assert measure.line_margin_db(time, values, 150e6, 10e9) > 100


def test_line_margin_goes_negative_when_a_spur_dominates():
    time = grid()
    values = 0.1 * np.sin(2 * math.pi * 150e6 * time) + np.sin(2 * math.pi * 5.15e9 * time)
    assert measure.line_margin_db(time, values, 150e6, 10e9) == pytest.approx(-20.0, abs=1e-6)


# settling

def exponential_case(ripple):
    time = np.arange(0, 3e-6, 10e-12)
    values = 1.0 - np.exp(-time / 200e-9)
    values = values + ripple * np.sin(2 * math.pi * 10e9 * time)
    return time, values


def test_settle_time_of_a_200_ns_exponential():
    time, values = exponential_case(0.0)
    expected = 200e-9 * math.log(100)
    assert measure.settle_time(time, values, 0.0, final=1.0) == pytest.approx(expected, abs=0.02e-9)


def test_settle_time_counts_from_the_start_given():
    time, values = exponential_case(0.0)
    expected = 200e-9 * math.log(100) - 100e-9
    assert measure.settle_time(time, values, 100e-9, final=1.0) == pytest.approx(expected, abs=0.02e-9)


def test_settle_time_with_ripple_needs_the_average():
    time, values = exponential_case(0.05)
    with pytest.raises(MeasureError):
        measure.settle_time(time, values, 0.0, final=1.0)
    averaged = measure.window_average(time, values, 4e-9)
    expected = 200e-9 * math.log(100) + 2e-9
    assert measure.settle_time(time, averaged, 10e-9, final=1.0) == pytest.approx(expected - 10e-9, abs=1e-9)


def test_settle_time_of_a_falling_value():
    time, values = exponential_case(0.0)
    falling = 2.0 - values
    assert measure.settle_time(time, falling, 0.0, final=1.0) == pytest.approx(
        200e-9 * math.log(100), abs=0.02e-9)


def test_settle_time_refuses_a_zero_final_value():
    time, values = exponential_case(0.0)
    with pytest.raises(MeasureError):
        measure.settle_time(time, values, 0.0, final=0.0)


def test_window_average_of_a_constant_and_a_ramp():
    time = np.arange(0, 100e-9, 0.1e-9)
    assert np.nanmax(np.abs(measure.window_average(time, np.full_like(time, 2.0), 4e-9) - 2.0)) < 1e-12
    ramp = measure.window_average(time, time * 1e9, 4e-9)
    assert ramp[-1] == pytest.approx(time[-1] * 1e9 - 2.0, abs=1e-9)


# compression

def test_compression_point_of_a_known_curve():
    powers = [-30, -20, -12, -8]
    gains = [10.0, 10.0, 9.0, 7.0]
    assert measure.compression_point(powers, gains) == pytest.approx(-12.0)


def test_compression_point_interpolates_in_any_order():
    powers = [-8, -30, -16, -20, -12]
    gains = [8.0, 10.0, 9.6, 9.9, 9.1]
    assert measure.compression_point(powers, gains) == pytest.approx(-12.0 + 4.0 * 0.1 / 1.1)


def test_compression_point_refuses_a_curve_that_never_compresses():
    with pytest.raises(MeasureError):
        measure.compression_point([-30, -20, -10], [10.0, 10.0, 9.5])


def test_compression_point_refuses_unequal_lists():
    with pytest.raises(MeasureError):
        measure.compression_point([-30, -20, -10], [10.0, 9.0])


# worst of

@pytest.mark.parametrize("figures", [{"a": 1.2, "b": 1.45}, {"b": 1.45, "a": 1.2}])
def test_worst_picks_the_largest_in_either_order(figures):
    assert measure.worst(figures) == ("b", 1.45)
    assert measure.worst(figures, highest=False) == ("a", 1.2)


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(MeasureError):
        measure.worst({})
    with pytest.raises(MeasureError):
        measure.worst({"a": float("nan"), "b": 1.0})


# waveform files

def test_raw_file_binary_and_ascii(tmp_path):
    time = grid(span=1e-9)
    vectors = {"time": time, "v(if_p)": np.cos(time * 1e9), "i(vvcc)": -np.ones_like(time)}
    for binary in (True, False):
        path = tmp_path / f"case_{binary}.raw"
        write_raw(path, vectors, binary=binary)
        waves = measure.read_raw(str(path))
        assert np.allclose(waves["if_p"], vectors["v(if_p)"])
        assert np.allclose(waves["vvcc#branch"], -1.0)


def test_raw_file_missing_or_cut(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(str(tmp_path / "absent.raw"))
    time = grid(span=1e-9)
    path = tmp_path / "cut.raw"
    write_raw(path, {"time": time, "v(a)": time}, binary=True)
    data = path.read_bytes()
    path.write_bytes(data[:-100])
    with pytest.raises(MeasureError):
        measure.read_raw(str(path))
    path.write_bytes(b"this is not a waveform file\n")
    with pytest.raises(MeasureError):
        measure.read_raw(str(path))


def test_missing_trace_fails():
    with pytest.raises(MeasureError):
        measure.trace({"time": np.zeros(3)}, "v(if_p)")


# conv bench on a synthetic mixer

def conv_case(folder, gain_db=15.0, spur=0.0):
    time = grid() + 10e-9
    rf = 0.02 * np.sin(2 * math.pi * 5.15e9 * time)
    out = 0.02 * 10 ** (gain_db / 20) * np.sin(2 * math.pi * 150e6 * time)
    out = out + spur * np.sin(2 * math.pi * 5e9 * time)
    write_raw(os.path.join(folder, "conv.raw"), {
        "time": time, "v(rf)": rf, "v(if_p)": 2.0 + out / 2, "v(if_n)": 2.0 - out / 2,
        "i(vvcc)": np.full_like(time, -6e-3), "v(r_reference)": np.full_like(time, 0.03),
        "v(xdut.xinput.e_d)": np.full_like(time, 0.03), "v(xdut.xinput.e_m)": np.full_like(time, 0.06)})


def test_conv_figures_of_a_known_mixer(tmp_path):
    conv_case(str(tmp_path), gain_db=15.0, spur=0.01)
    figures = dict(measure.bench_conv(str(tmp_path), 5e9, 0.5e-3))
    assert figures["gain_db"] == pytest.approx(15.0, abs=1e-6)
    expected_margin = 20 * math.log10(0.02 * 10 ** 0.75 / 0.01)
    assert figures["if_margin_db"] == pytest.approx(expected_margin, abs=1e-6)
    assert figures["idd_ma"] == pytest.approx(6.0)
    assert figures["branch_a_ma"] == pytest.approx(0.5)
    assert figures["branch_b_ma"] == pytest.approx(1.0)


def test_conv_with_the_wrong_lo_frequency_fails(tmp_path):
    conv_case(str(tmp_path))
    with pytest.raises(MeasureError):
        measure.bench_conv(str(tmp_path), 5.01e9, 0.5e-3)


def test_conv_command_fails_without_its_file(tmp_path, capsys):
    assert measure.main(["conv", "--folder", str(tmp_path), "--f-lo", "5e9"]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_isolation_of_a_known_leak(tmp_path):
    time = grid(span=4e-9)
    leak = 0.01 * np.sin(2 * math.pi * 4.75e9 * time)
    write_raw(str(tmp_path / "isolation.raw"), {"time": time, "v(if_p)": 2 + leak / 2, "v(if_n)": 2 - leak / 2})
    load_dbm = 10 * math.log10(0.01 ** 2 / 2000 / 1e-3)
    figures = dict(measure.bench_isolation(str(tmp_path), 4.75e9))
    assert figures["lo_if_db"] == pytest.approx(-5 - load_dbm)


def test_isolation_follows_the_lo_level_of_the_run(tmp_path, monkeypatch, capsys):
    time = grid(span=4e-9)
    leak = 0.01 * np.sin(2 * math.pi * 4.75e9 * time)
    write_raw(str(tmp_path / "isolation.raw"), {"time": time, "v(if_p)": 2 + leak / 2, "v(if_n)": 2 - leak / 2})
    load_dbm = 10 * math.log10(0.01 ** 2 / 2000 / 1e-3)
    command = ["isolation", "--folder", str(tmp_path), "--f-lo", "4.75e9"]
    monkeypatch.delenv("SIGNOFF_LO_DBM", raising=False)
    assert measure.main(command) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(-5 - load_dbm, abs=1e-4)
    monkeypatch.setenv("SIGNOFF_LO_DBM", "-8")
    assert measure.main(command) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(-8 - load_dbm, abs=1e-4)
    monkeypatch.setenv("SIGNOFF_LO_DBM", "2")
    assert measure.main(command) == 0
    assert float(capsys.readouterr().out.split("=")[1]) == pytest.approx(2 - load_dbm, abs=1e-4)


def test_isolation_refuses_a_garbled_lo_level(tmp_path, monkeypatch, capsys):
    time = grid(span=4e-9)
    leak = 0.01 * np.sin(2 * math.pi * 4.75e9 * time)
    write_raw(str(tmp_path / "isolation.raw"), {"time": time, "v(if_p)": 2 + leak / 2, "v(if_n)": 2 - leak / 2})
    for text in ("-5 dBm", "nan"):
        monkeypatch.setenv("SIGNOFF_LO_DBM", text)
        assert measure.main(["isolation", "--folder", str(tmp_path), "--f-lo", "4.75e9"]) == 1
        assert "SIGNOFF_LO_DBM" in capsys.readouterr().err


# leakage bench on synthetic runs

def leakage_case(folder, lo_dbm=-5.0, lo_at_rf=1e-4, rf_at_if=math.sqrt(2e-8), f_lo=4.75e9, span=20e-9):
    time = grid(span=span, step=2e-12) + 5e-9
    f_rf = f_lo + 150e6
    lo_emf = 0.5 * math.sqrt(8 * 100 * 1e-3 * 10 ** (lo_dbm / 10))
    rf_emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (-30 / 10)) * np.sin(2 * math.pi * f_rf * time)
    lo = np.sin(2 * math.pi * f_lo * time)
    rf = 0.5 * rf_emf + lo_at_rf * np.cos(2 * math.pi * f_lo * time + 0.4)
    output = (0.05 * np.sin(2 * math.pi * 150e6 * time) + 3e-3 * lo
              + rf_at_if * np.sin(2 * math.pi * f_rf * time - 1.1))
    write_raw(os.path.join(folder, "leakage.raw"), {
        "time": time, "v(rf)": rf, "v(rf_emf)": rf_emf,
        "v(lo_emf_p)": lo_emf * lo, "v(lo_emf_n)": -lo_emf * lo,
        "v(if_p)": 1.9 + output / 2, "v(if_n)": 1.9 - output / 2})


def test_leakage_of_known_lines(tmp_path):
    # 1e-4 V into 50 ohm is -70 dBm against -5 dBm; 1.414e-4 V across 1 kohm is -80 dBm against -30 dBm
    leakage_case(str(tmp_path))
    figures = dict(measure.bench_leakage(str(tmp_path), 4.75e9))
    assert figures["lo_rf_db"] == pytest.approx(65.0, abs=1e-3)
    assert figures["rf_if_db"] == pytest.approx(50.0, abs=1e-3)


@pytest.mark.parametrize("lo_at_rf, rf_at_if, lo_rf_db, rf_if_db",
                         [(2e-4, math.sqrt(2e-8), 58.9794, 50.0), (1e-4, 2 * math.sqrt(2e-8), 65.0, 43.9794)])
def test_leakage_follows_each_line_alone(tmp_path, lo_at_rf, rf_at_if, lo_rf_db, rf_if_db):
    leakage_case(str(tmp_path), lo_at_rf=lo_at_rf, rf_at_if=rf_at_if, f_lo=5.75e9)
    figures = dict(measure.bench_leakage(str(tmp_path), 5.75e9))
    assert figures["lo_rf_db"] == pytest.approx(lo_rf_db, abs=1e-3)
    assert figures["rf_if_db"] == pytest.approx(rf_if_db, abs=1e-3)


def test_leakage_refers_to_the_lo_level_of_the_run(tmp_path, capsys):
    leakage_case(str(tmp_path), lo_dbm=-8.0)
    assert measure.main(["leakage", "--folder", str(tmp_path), "--f-lo", "4.75e9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["lo_rf_db"]) == pytest.approx(62.0, abs=1e-3)
    assert float(printed["rf_if_db"]) == pytest.approx(50.0, abs=1e-3)


def test_leakage_refuses_a_window_of_broken_periods(tmp_path):
    leakage_case(str(tmp_path), span=4e-9)
    with pytest.raises(MeasureError, match="whole number"):
        measure.bench_leakage(str(tmp_path), 4.75e9)


def test_leakage_refuses_a_silent_generator(tmp_path):
    leakage_case(str(tmp_path))
    waves = measure.read_raw(str(tmp_path / "leakage.raw"))
    waves["rf_emf"] = np.zeros_like(waves["time"])
    write_raw(str(tmp_path / "leakage.raw"), {name if name == "time" else f"v({name})": value
                                              for name, value in waves.items()})
    with pytest.raises(MeasureError, match="silent"):
        measure.bench_leakage(str(tmp_path), 4.75e9)


def test_leakage_fails_without_its_file_or_a_node(tmp_path, capsys):
    assert measure.main(["leakage", "--folder", str(tmp_path), "--f-lo", "4.75e9"]) == 1
    assert "no waveform file" in capsys.readouterr().err
    leakage_case(str(tmp_path))
    waves = measure.read_raw(str(tmp_path / "leakage.raw"))
    for missing in ("rf", "rf_emf", "lo_emf_p", "lo_emf_n", "if_p", "if_n"):
        write_raw(str(tmp_path / "leakage.raw"), {name if name == "time" else f"v({name})": value
                                                  for name, value in waves.items() if name != missing})
        with pytest.raises(MeasureError, match="missing"):
            measure.bench_leakage(str(tmp_path), 4.75e9)


# collector-emitter voltages

def test_netlist_walk_finds_every_npn():
    subcircuits, top = measure.read_netlist([os.path.join(CASES, "vce_netlist.sp")])
    terminals = measure.npn_terminals(subcircuits, top)
    assert terminals == {
        "xdut.xleft.xq1": ("vcc", "xdut.xleft.mid"),
        "xdut.xleft.xq2": ("nb", "0"),
        "xdut.xright.xq1": ("vcc", "xdut.xright.mid"),
        "xdut.xright.xq2": ("na", "0"),
        "xq_bench": ("vcc", "0"),
    }


@pytest.mark.parametrize("high", ["na", "nb"])
def test_largest_vce_picks_the_worst_device(high):
    subcircuits, top = measure.read_netlist([os.path.join(CASES, "vce_netlist.sp")])
    terminals = measure.npn_terminals(subcircuits, top)
    ones = np.ones(4)
    waves = {"vcc": 3.6 * ones, "xdut.xleft.mid": 2.0 * ones, "xdut.xright.mid": 2.5 * ones,
             "na": 1.0 * ones, "nb": 1.0 * ones}
    waves[high] = np.array([1.0, 3.7, 1.0, 1.0])
    device, value = measure.largest_vce(waves, terminals)
    assert value == pytest.approx(3.7)
    assert device == ("xdut.xright.xq2" if high == "na" else "xdut.xleft.xq2")


def test_largest_vce_fails_on_a_missing_node():
    subcircuits, top = measure.read_netlist([os.path.join(CASES, "vce_netlist.sp")])
    terminals = measure.npn_terminals(subcircuits, top)
    with pytest.raises(MeasureError):
        measure.largest_vce({"vcc": np.ones(3)}, terminals)


def test_netlist_walk_takes_subcircuit_parameters_for_no_port(tmp_path):
    with open(os.path.join(CASES, "vce_netlist.sp")) as handle:
        text = handle.read()
    text = text.replace(".subckt top vcc gnd a b", ".subckt top vcc gnd a b params: wiring=1")
    text = text.replace("xdut vcc 0 na nb top", "xdut vcc 0 na nb top wiring={wiring}")
    path = tmp_path / "params.sp"
    path.write_text(text)
    terminals = measure.npn_terminals(*measure.read_netlist([str(path)]))
    assert terminals["xdut.xright.xq2"] == ("na", "0")
    assert len(terminals) == 5


def test_netlist_without_npn_fails(tmp_path):
    path = tmp_path / "empty.sp"
    path.write_text("empty\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError):
        measure.npn_terminals(*measure.read_netlist([str(path)]))


# phasors and return loss

def test_phasor_gives_amplitude_and_phase():
    time = grid(span=4e-9)
    values = 0.25 * np.cos(2 * math.pi * 4.75e9 * time) + 0.1 * np.sin(2 * math.pi * 4.75e9 * time)
    assert measure.phasor(time, values, 4.75e9) == pytest.approx(0.25 - 0.1j, abs=1e-9)


def s11_case(load_ohm):
    frequency = np.linspace(4.8e9, 6.0e9, 13)
    source = np.ones_like(frequency, dtype=complex)
    port = source * load_ohm / (load_ohm + 50.0)
    return frequency, port, source


def test_return_loss_of_a_75_ohm_load():
    frequency, port, source = s11_case(75.0)
    assert measure.worst_return_loss_db(frequency, port, source, 4.9e9, 5.9e9) == pytest.approx(
        20 * math.log10(0.2), abs=1e-9)


@pytest.mark.parametrize("bad_index", [2, 10])
def test_return_loss_takes_the_worst_point_in_the_band(bad_index):
    frequency, port, source = s11_case(50.0 + 0j)
    port = port.astype(complex)
    port[bad_index] = 100.0 / 150.0
    port[0] = 1.0
    assert frequency[0] < 4.9e9
    assert measure.worst_return_loss_db(frequency, port, source, 4.9e9, 5.9e9) == pytest.approx(
        20 * math.log10(1.0 / 3.0), abs=1e-9)


def test_return_loss_refuses_an_empty_band_or_a_dead_source():
    frequency, port, source = s11_case(75.0)
    with pytest.raises(MeasureError):
        measure.worst_return_loss_db(frequency, port, source, 7e9, 8e9)
    with pytest.raises(MeasureError):
        measure.worst_return_loss_db(frequency, port, source * 0, 4.9e9, 5.9e9)


def test_s11_bench_from_a_complex_file(tmp_path):
    frequency, port, source = s11_case(25.0)
    for binary in (True, False):
        write_raw(str(tmp_path / "s11.raw"), {"frequency": frequency.astype(complex),
                                              "v(rf)": port, "v(rf_emf)": source}, binary=binary)
        figures = dict(measure.bench_s11(str(tmp_path)))
        assert figures["s11_db"] == pytest.approx(20 * math.log10(1.0 / 3.0), abs=1e-9)


def test_lo_buffer_figures_of_a_known_port(tmp_path):
    time = grid(span=4e-9)
    carrier = 2 * math.pi * 4.75e9 * time
    current = 2e-3 * np.cos(carrier)
    write_raw(str(tmp_path / "lo_buffer.raw"), {
        "time": time, "v(lo_q_p)": 2.7 + 0.15 * np.cos(carrier), "v(lo_q_n)": 2.7 - 0.15 * np.cos(carrier),
        "v(lo_p)": 75.0 * current / 2, "v(lo_n)": -75.0 * current / 2, "i(vsrc_n)": current,
        "i(vcc)": np.full_like(time, -2e-3)})
    figures = dict(measure.bench_lo_buffer(str(tmp_path), 4.75e9))
    assert figures["lo_amp_v"] == pytest.approx(0.3)
    assert figures["zin_re_ohm"] == pytest.approx(75.0)
    assert figures["zin_im_ohm"] == pytest.approx(0.0, abs=1e-6)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(25.0 / 175.0))
    assert figures["idd_ma"] == pytest.approx(2.0)


def test_raw_file_with_a_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    write_raw(path, {"time": grid(span=1e-11), "v(a)": np.zeros(11)}, binary=False)
    text = path.read_text().replace("0.0000000000000000e+00", "zero", 1)
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_raw(str(path))


# quad bench on synthetic runs

def quad_case(folder, transimpedance=350.0, drive=20e-6, branch_b_sign=-1.0):
    time = grid() + 10e-9
    branch = drive * np.sin(2 * math.pi * 5.15e9 * time)
    out = transimpedance * 2 * drive * np.sin(2 * math.pi * 150e6 * time)
    lo = 0.15 * np.sin(2 * math.pi * 5e9 * time)
    write_raw(os.path.join(folder, "quad.raw"), {
        "time": time, "v(if_q_p)": 2.85 + out / 2, "v(if_q_n)": 2.85 - out / 2,
        "i(vsense_a)": 0.5e-3 + branch, "i(vsense_b)": 0.5e-3 + branch_b_sign * branch,
        "v(lo_q_p)": 2.75 + lo, "v(lo_q_n)": 2.75 - lo})


@pytest.mark.parametrize("transimpedance", [350.0, 90.0])
def test_quad_transimpedance_of_a_known_quad(tmp_path, transimpedance):
    quad_case(str(tmp_path), transimpedance)
    figures = dict(measure.bench_quad(str(tmp_path), 5e9))
    assert figures["zt_ohm"] == pytest.approx(transimpedance, rel=1e-6)
    assert figures["lo_amp_v"] == pytest.approx(0.3, rel=1e-6)


def test_quad_with_branches_in_phase_fails(tmp_path):
    quad_case(str(tmp_path), branch_b_sign=1.0)
    with pytest.raises(MeasureError):
        measure.bench_quad(str(tmp_path), 5e9)


def test_quad_with_the_wrong_lo_frequency_fails(tmp_path):
    quad_case(str(tmp_path))
    with pytest.raises(MeasureError):
        measure.bench_quad(str(tmp_path), 5.01e9)


def test_quad_without_its_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.bench_quad(str(tmp_path), 5e9)


# if buffer bench on synthetic runs

def if_buffer_case(folder, gain=0.9, phase=-0.05, drive=10e-3, names=("v(if_p)", "v(if_n)"), step=10e-12):
    time = np.arange(2001) * step + 20e-9
    angle = 2 * math.pi * 150e6 * time
    output = gain * drive * np.sin(angle + phase) + 0.3 * drive * np.sin(2 * math.pi * 5e9 * time)
    write_raw(os.path.join(folder, "if_buffer.raw"), {
        "time": time, "v(if_q_p)": 2.98 + drive * np.sin(angle), "v(if_q_n)": 2.98 - drive * np.sin(angle),
        names[0]: 2.1 + output, names[1]: 2.1 - output})


@pytest.mark.parametrize("gain, expected", [(0.9, -0.91515), (0.45, -6.93575), (1.6, 4.08240)])
def test_if_buffer_gain_of_a_known_follower(tmp_path, gain, expected):
    if_buffer_case(str(tmp_path), gain)
    figures = dict(measure.bench_if_buffer(str(tmp_path)))
    assert figures["gain_db"] == pytest.approx(expected, abs=1e-4)


def test_if_buffer_with_swapped_outputs_fails(tmp_path):
    if_buffer_case(str(tmp_path), names=("v(if_n)", "v(if_p)"))
    with pytest.raises(MeasureError):
        measure.bench_if_buffer(str(tmp_path))


def test_if_buffer_without_an_output_fails(tmp_path):
    if_buffer_case(str(tmp_path), names=("v(if_p)", "v(out_n)"))
    with pytest.raises(MeasureError):
        measure.bench_if_buffer(str(tmp_path))


def test_if_buffer_without_a_drive_fails(tmp_path):
    if_buffer_case(str(tmp_path), drive=0.0)
    with pytest.raises(MeasureError):
        measure.bench_if_buffer(str(tmp_path))


def test_if_buffer_over_a_broken_period_fails(tmp_path):
    if_buffer_case(str(tmp_path), step=10.5e-12)
    with pytest.raises(MeasureError):
        measure.bench_if_buffer(str(tmp_path))


def test_if_buffer_without_its_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.bench_if_buffer(str(tmp_path))


def test_if_buffer_with_a_truncated_file_fails(tmp_path):
    if_buffer_case(str(tmp_path))
    path = tmp_path / "if_buffer.raw"
    path.write_bytes(path.read_bytes()[:-800])
    with pytest.raises(MeasureError):
        measure.bench_if_buffer(str(tmp_path))


def test_if_buffer_command_prints_its_gain(tmp_path, capsys):
    if_buffer_case(str(tmp_path), 0.5)
    assert measure.main(["if_buffer", "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "gain_db = -6.0206\n"


# supply ripple bench on synthetic runs

def ripple_case(folder, if_amplitude, ripple_amplitude):
    time = grid() + 10e-9
    ripple = ripple_amplitude * np.sin(2 * math.pi * 5.15e9 * time)
    output = if_amplitude * np.sin(2 * math.pi * 150e6 * time)
    write_raw(os.path.join(folder, "ripple.raw"), {
        "time": time, "v(if_p)": 2.0 + output / 2, "v(if_n)": 2.0 - output / 2,
        "v(vcc)": 3.3 + ripple, "v(vcc_source)": 3.3 * np.ones_like(time)})


@pytest.mark.parametrize("if_amplitude, ratio_db", [(1e-3, -20.0), (20e-3, 6.0206)])
def test_ripple_of_a_known_conversion(tmp_path, if_amplitude, ratio_db):
    ripple_case(str(tmp_path), if_amplitude, 10e-3)
    figures = dict(measure.bench_ripple(str(tmp_path), 5.15e9))
    assert figures["if_line_mv"] == pytest.approx(1e3 * if_amplitude, rel=1e-6)
    assert figures["supply_to_if_db"] == pytest.approx(ratio_db, abs=1e-3)


def test_ripple_without_a_ripple_fails(tmp_path):
    ripple_case(str(tmp_path), 1e-3, 0.0)
    with pytest.raises(MeasureError):
        measure.bench_ripple(str(tmp_path), 5.15e9)


def test_ripple_without_its_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.bench_ripple(str(tmp_path), 5.15e9)


# powerup and compression benches on synthetic runs

def netlist_folder(folder):
    shutil.copy(os.path.join(CASES, "vce_netlist.sp"), os.path.join(folder, "run.sp"))
    open(os.path.join(folder, "cells.spice"), "w").close()


def powerup_case(folder, late_ns):
    netlist_folder(folder)
    time = np.arange(0, 4e-6, 1e-9)
    after = np.clip(time - 1.5e-6, 0, None)
    slow = 1.0 - 0.2 * np.exp(-after / (late_ns * 1e-9 / math.log(20)))
    slow[time < 1.5e-6] = 0.8
    fast = 1.0 - 0.2 * np.exp(-after / 10e-9)
    fast[time < 1.5e-6] = 0.8
    ones = np.ones_like(time)
    write_raw(os.path.join(folder, "powerup.raw"), {
        "time": time, "i(vvcc)": -6e-3 * fast, "v(xdut.vb_cb)": 1.65 * slow, "v(xdut.vb_quad)": 2.7 * fast,
        "v(vcc)": 1.4 * ones, "v(na)": 2.0 * ones, "v(nb)": 1.2 * ones,
        "v(xdut.xleft.mid)": 2.3 * ones, "v(xdut.xright.mid)": 2.2 * ones})


@pytest.mark.parametrize("late_ns", [200, 600])
def test_powerup_takes_the_slowest_quantity(tmp_path, late_ns):
    powerup_case(str(tmp_path), late_ns)
    figures = dict(measure.bench_powerup(str(tmp_path), 1.5e-6))
    assert figures["settle_ns"] == pytest.approx(late_ns, abs=2.0)
    assert figures["vce_peak_v"] == pytest.approx(2.0)


def test_powerup_fails_without_its_netlist(tmp_path):
    powerup_case(str(tmp_path), 200)
    os.remove(tmp_path / "cells.spice")
    with pytest.raises(MeasureError):
        measure.bench_powerup(str(tmp_path), 1.5e-6)


def compression_case(folder, powers, gains):
    time = grid() + 5e-9
    for power, gain in zip(powers, gains):
        rf_amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10)) / 2
        rf = rf_amplitude * np.sin(2 * math.pi * 5.15e9 * time)
        out = rf_amplitude * 10 ** (gain / 20) * np.sin(2 * math.pi * 150e6 * time)
        write_raw(os.path.join(folder, f"compression_{measure.power_label(power)}.raw"),
                  {"time": time, "v(rf)": rf, "v(if_p)": 2 + out / 2, "v(if_n)": 2 - out / 2})


def test_compression_bench_of_a_known_curve(tmp_path):
    powers = [-30, -18, -14, -11, -8, -5]
    gains = [15.0, 14.9, 14.6, 14.0, 12.5, 10.0]
    compression_case(str(tmp_path), powers, gains)
    figures = dict(measure.bench_compression(str(tmp_path), 5e9, powers))
    assert figures["p1db_dbm"] == pytest.approx(-11.0)


def test_compression_bench_fails_on_a_missing_power(tmp_path):
    powers = [-30, -18, -14, -11, -8, -5]
    compression_case(str(tmp_path), powers[:-1], [15.0, 14.9, 14.6, 14.0, 12.5])
    with pytest.raises(MeasureError):
        measure.bench_compression(str(tmp_path), 5e9, powers)




# two-tone bench on synthetic runs

def twotone_case(folder, level, intercept_dbm, gain=5.0, upper_share=1.0, lower_share=1.0, spacing=20e6):
    """A memoryless cubic mixer: products of 3/4 a3 X^3 for tones of peak emf X."""
    time = grid(span=50e-9) + 5e-9
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
    intercept_emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (intercept_dbm / 10))
    product = gain * emf ** 3 / intercept_emf ** 2
    one, two = 140e6, 140e6 + spacing
    source = emf * (np.sin(2 * math.pi * (5e9 + one) * time) + np.sin(2 * math.pi * (5e9 + two) * time))
    output = (gain * emf * (np.sin(2 * math.pi * one * time) + np.sin(2 * math.pi * two * time))
              - lower_share * product * np.sin(2 * math.pi * (2 * one - two) * time)
              - upper_share * product * np.sin(2 * math.pi * (2 * two - one) * time)
              + 0.02 * np.sin(2 * math.pi * 5e9 * time))
    write_raw(os.path.join(folder, f"twotone_{measure.power_label(level)}.raw"),
              {"time": time, "v(rf_emf)": source, "v(if_p)": 2.0 + output / 2, "v(if_n)": 2.0 - output / 2})


@pytest.mark.parametrize("intercept", [3.5, -0.4])
def test_twotone_intercept_of_a_known_cubic(tmp_path, intercept):
    for level in (-26, -20):
        twotone_case(str(tmp_path), level, intercept)
    figures = dict(measure.bench_twotone(str(tmp_path), 5e9, [-26, -20]))
    assert figures["iip3_dbm"] == pytest.approx(intercept, abs=1e-3)
    assert figures["iip3_strong_dbm"] == pytest.approx(intercept, abs=1e-3)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=1e-3)
    assert figures["tone_dbm"] == pytest.approx(-26.0, abs=1e-6)


@pytest.mark.parametrize("lower, upper", [(2.0, 1.0), (1.0, 2.0)])
def test_twotone_takes_the_larger_product(tmp_path, lower, upper):
    for level in (-20, -26):
        twotone_case(str(tmp_path), level, 3.0, lower_share=lower, upper_share=upper)
    figures = dict(measure.bench_twotone(str(tmp_path), 5e9, [-20, -26]))
    assert figures["iip3_dbm"] == pytest.approx(3.0 - 10 * math.log10(2.0), abs=1e-3)


def test_twotone_refers_to_the_available_power_of_one_tone(tmp_path):
    twotone_case(str(tmp_path), -26, 2.0)
    waves = measure.read_raw(str(tmp_path / "twotone_-26.raw"))
    time = waves["time"]
    _, _, intercept = measure.two_tone_intercept(time, waves["rf_emf"], waves["if_p"] - waves["if_n"],
                                                 5e9, (140e6, 160e6))
    assert intercept == pytest.approx(2.0, abs=1e-3)
    _, _, doubled = measure.two_tone_intercept(time, 2 * waves["rf_emf"], waves["if_p"] - waves["if_n"],
                                               5e9, (140e6, 160e6))
    assert doubled == pytest.approx(2.0 + 6.0206, abs=1e-3)


def test_twotone_refuses_a_product_that_does_not_rise_three_times(tmp_path):
    twotone_case(str(tmp_path), -26, 3.0)
    twotone_case(str(tmp_path), -20, 3.0 + 3.0)
    with pytest.raises(MeasureError, match="per dB"):
        measure.bench_twotone(str(tmp_path), 5e9, [-26, -20])


def test_twotone_refuses_unequal_tones_or_a_wrong_spacing(tmp_path):
    twotone_case(str(tmp_path), -26, 3.0, spacing=25e6)
    twotone_case(str(tmp_path), -20, 3.0, spacing=25e6)
    with pytest.raises(MeasureError):
        measure.bench_twotone(str(tmp_path), 5e9, [-26, -20])
    waves = measure.read_raw(str(tmp_path / "twotone_-26.raw"))
    with pytest.raises(MeasureError, match="differ"):
        time = waves["time"]
        source = waves["rf_emf"] + 0.1 * np.sin(2 * math.pi * 5.16e9 * time)
        measure.two_tone_intercept(time, source, waves["if_p"], 5e9, (140e6, 160e6))


def test_twotone_fails_on_a_missing_or_garbled_level(tmp_path, capsys):
    twotone_case(str(tmp_path), -26, 3.0)
    with pytest.raises(MeasureError, match="no waveform file"):
        measure.bench_twotone(str(tmp_path), 5e9, [-26, -20])
    assert measure.main(["twotone", "--folder", str(tmp_path), "--f-lo", "5e9"]) == 1
    twotone_case(str(tmp_path), -20, 3.0)
    path = tmp_path / "twotone_-20.raw"
    path.write_bytes(path.read_bytes()[:-64])
    with pytest.raises(MeasureError):
        measure.bench_twotone(str(tmp_path), 5e9, [-26, -20])
    with pytest.raises(MeasureError):
        measure.bench_twotone(str(tmp_path), 5e9, [-26])


def test_a_garbled_run_frequency_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_F_LO", "5 GHz")
    assert measure.main(["conv", "--folder", str(tmp_path)]) == 1
    assert "SIGNOFF_F_LO is not a number" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_F_LO", "inf")
    with pytest.raises(measure.MeasureError):
        measure.environment_number("SIGNOFF_F_LO", None)
    assert measure.environment_number("SIGNOFF_F_LO", 4.75e9) == 4.75e9


def test_finite_number_reads_a_number_and_refuses_the_rest():
    assert measure.finite_number("4.75e9", "f_lo") == 4.75e9
    assert measure.finite_number(" -5 ", "lo_dbm") == -5.0
    for text in ("", "nan", "-inf", "5 GHz", "1,5"):
        with pytest.raises(MeasureError):
            measure.finite_number(text, "x")


# standby bench on synthetic runs

def standby_case(folder, standby_ua, late_ns, supply_sign=1.0, if_level=0.02):
    netlist_folder(folder)
    time = np.arange(0, 5e-6, 1e-9)
    after = np.clip(time - 3.01e-6, 0, None)
    supply = np.where(time < 3.005e-6, standby_ua * 1e-6, 6e-3 * (1.0 - 0.2 * np.exp(-after / 10e-9)))
    slow = 1.0 - 0.2 * np.exp(-after / (late_ns * 1e-9 / math.log(20)))
    slow[time < 3.01e-6] = 0.5
    ones = np.ones_like(time)
    write_raw(os.path.join(folder, "standby.raw"), {
        "time": time, "i(vvcc)": -supply_sign * supply, "v(xdut.vb_cb)": 1.65 * slow,
        "v(xdut.vb_quad)": 2.7 * ones, "v(vcc)": 1.4 * ones, "v(na)": 2.0 * ones, "v(nb)": 1.2 * ones,
        "v(xdut.xleft.mid)": 2.3 * ones, "v(xdut.xright.mid)": 2.2 * ones,
        "v(if_p)": np.where(time < 3.005e-6, if_level, 1.9), "v(if_n)": np.where(time < 3.005e-6, 0.5 * if_level, 1.9)})


@pytest.mark.parametrize("if_level", [0.02, 1.2])
def test_standby_if_level_of_a_known_run(tmp_path, if_level):
    standby_case(str(tmp_path), 12.0, 300, if_level=if_level)
    figures = dict(measure.bench_standby(str(tmp_path), 3e-6, 3.01e-6))
    assert figures["if_standby_v"] == pytest.approx(if_level, rel=1e-3)


@pytest.mark.parametrize("standby_ua, late_ns", [(12.0, 300), (80.0, 40)])
def test_standby_current_and_wake_up_of_a_known_run(tmp_path, standby_ua, late_ns):
    standby_case(str(tmp_path), standby_ua, late_ns)
    figures = dict(measure.bench_standby(str(tmp_path), 3e-6, 3.01e-6))
    assert figures["standby_ua"] == pytest.approx(standby_ua, rel=1e-3)
    assert figures["settle_ns"] == pytest.approx(late_ns, abs=2.0)
    assert figures["vce_peak_v"] == pytest.approx(2.0)


def test_standby_current_keeps_the_supply_sign(tmp_path):
    standby_case(str(tmp_path), 12.0, 300, supply_sign=-1.0)
    figures = dict(measure.bench_standby(str(tmp_path), 3e-6, 3.01e-6))
    assert figures["standby_ua"] == pytest.approx(-12.0, rel=1e-3)


def test_standby_window_outside_the_run_fails(tmp_path):
    standby_case(str(tmp_path), 12.0, 300)
    with pytest.raises(MeasureError):
        measure.bench_standby(str(tmp_path), 6e-6, 6.01e-6)


def test_standby_wake_up_timed_before_standby_ends_fails(tmp_path):
    standby_case(str(tmp_path), 12.0, 300)
    with pytest.raises(MeasureError):
        measure.bench_standby(str(tmp_path), 3e-6, 2e-6)


def test_standby_without_its_waveform_fails(tmp_path):
    netlist_folder(str(tmp_path))
    with pytest.raises(MeasureError):
        measure.bench_standby(str(tmp_path), 3e-6, 3.01e-6)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.window_mean(time, 2 * time / 1e-6, 0.25e-6, 0.75e-6) == pytest.approx(1.0)


@pytest.mark.parametrize("supply_ua", [0.15, 3.0])
def test_vce_supply_current_of_a_known_run(tmp_path, supply_ua):
    netlist_folder(str(tmp_path))
    time = np.arange(0, 20e-9, 2e-12)
    ones = np.ones_like(time)
    ripple = 0.1e-6 * np.sin(2 * math.pi * 4.75e9 * time)
    write_raw(str(tmp_path / "vce.raw"), {
        "time": time, "i(vvcc)": -(supply_ua * 1e-6 + ripple), "v(vcc)": 1.4 * ones, "v(na)": 2.0 * ones,
        "v(nb)": 1.2 * ones, "v(xdut.xleft.mid)": 2.3 * ones, "v(xdut.xright.mid)": 2.2 * ones})
    figures = dict(measure.bench_vce(str(tmp_path), supply=True))
    assert figures["idd_ua"] == pytest.approx(supply_ua, rel=1e-2)
    assert figures["vce_max_v"] == pytest.approx(2.0)


def hysteretic_standby(iref, on_pct, off_pct, high=3.3, full_scale=200e-6):
    """Header gate of an ideal decision: low from the turn-on on the way up to the fall-back."""
    state, out = False, []
    for value in iref:
        if not state and value >= on_pct / 100 * full_scale:
            state = True
        elif state and value < off_pct / 100 * full_scale:
            state = False
        out.append(0.0 if state else high)
    return np.array(out)


@pytest.mark.parametrize("on_pct, off_pct", [(60.0, 40.0), (52.0, 48.0)])
def test_decision_thresholds_of_a_known_hysteresis(on_pct, off_pct):
    time = np.linspace(0, 20e-6, 40001)
    iref = np.where(time < 10e-6, time / 10e-6, (20e-6 - time) / 10e-6) * 200e-6
    standby = hysteretic_standby(iref, on_pct, off_pct)
    on, off = measure.decision_thresholds(time, iref, standby)
    assert on == pytest.approx(on_pct, abs=0.05)
    assert off == pytest.approx(off_pct, abs=0.05)


def test_decision_thresholds_without_a_turn_on_fail():
    time = np.linspace(0, 20e-6, 2001)
    iref = np.where(time < 10e-6, time / 10e-6, (20e-6 - time) / 10e-6) * 200e-6
    with pytest.raises(MeasureError):
        measure.decision_thresholds(time, iref, 3.3 * np.ones_like(time) - 1e-3 * iref / 200e-6)


def test_decision_thresholds_that_stay_present_fail():
    time = np.linspace(0, 20e-6, 2001)
    iref = np.where(time < 10e-6, time / 10e-6, (20e-6 - time) / 10e-6) * 200e-6
    standby = hysteretic_standby(iref, 50.0, -1.0)
    with pytest.raises(MeasureError):
        measure.decision_thresholds(time, iref, standby)


def test_decision_thresholds_of_a_rising_ramp_alone_fail():
    time = np.linspace(0, 10e-6, 1001)
    iref = time / 10e-6 * 200e-6
    with pytest.raises(MeasureError):
        measure.decision_thresholds(time, iref, hysteretic_standby(iref, 50.0, 40.0))


def test_decision_without_its_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.bench_decision(str(tmp_path))
