import math
import os
import shutil

import numpy as np
import pytest

import record
from measure import MeasureError
from rawfile import write_raw

CASES = os.path.join(os.path.dirname(__file__), "cases", "record")
ROOT = os.path.join(os.path.dirname(__file__), "..")
CONV_FIGURES = {"gain_high": "conv.gain_db", "gain_low": "conv.gain_db", "downconverts": "conv.if_margin_db",
                "supply_current": "conv.idd_ma", "s11": "s11.s11_db"}


# s11 at every point

def port_behind_50_ohm(load_ohm):
    frequency = np.linspace(4.9e9, 5.9e9, 101)
    source = np.full(len(frequency), 2.0 + 0j)
    return frequency, source * load_ohm / (load_ohm + 50.0), source


@pytest.mark.parametrize("load_ohm, expected", [(75.0, 20 * math.log10(0.2)), (25.0, 20 * math.log10(1 / 3))])
def test_s11_curve_of_a_resistive_load(load_ohm, expected):
    frequency, port, source = port_behind_50_ohm(load_ohm)
    points, curve = record.s11_curve_db(frequency.astype(complex), port, source)
    assert np.allclose(points, frequency)
    assert np.allclose(curve, expected, atol=1e-9)


def test_s11_curve_keeps_each_point_in_place():
    frequency, port, source = port_behind_50_ohm(50.0)
    port[30] = source[30] * 75.0 / 125.0
    port[70] = source[70] * 25.0 / 75.0
    _, curve = record.s11_curve_db(frequency, port, source)
    assert curve[30] == pytest.approx(20 * math.log10(0.2), abs=1e-9)
    assert curve[70] == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)
    assert curve[0] < -200
    assert curve.max() == pytest.approx(record.measure.worst_return_loss_db(frequency, port, source, 4.9e9, 5.9e9))


def test_s11_curve_refuses_a_dead_source_or_short_vectors():
    frequency, port, source = port_behind_50_ohm(75.0)
    source[5] = 0
    with pytest.raises(MeasureError):
        record.s11_curve_db(frequency, port, source)
    with pytest.raises(MeasureError):
        record.s11_curve_db(frequency[:-1], port, port)


def test_s11_curve_from_a_run_folder(tmp_path):
    frequency, port, source = port_behind_50_ohm(75.0)
    write_raw(str(tmp_path / "s11.raw"), {"frequency": frequency.astype(complex), "v(rf)": port,
                                          "v(rf_emf)": source})
    points, curve = record.s11_run_curve(str(tmp_path))
    assert len(points) == 101 and points[-1] == pytest.approx(5.9e9)
    assert np.allclose(curve, 20 * math.log10(0.2))
    os.remove(tmp_path / "s11.raw")
    with pytest.raises(MeasureError):
        record.s11_run_curve(str(tmp_path))


# compression points

def test_load_power_of_known_amplitudes():
    assert record.load_power_dbm(1.0) == pytest.approx(10 * math.log10(0.5), abs=1e-9)
    assert record.load_power_dbm(0.1) == pytest.approx(10 * math.log10(0.5) - 20, abs=1e-9)
    with pytest.raises(MeasureError):
        record.load_power_dbm(0.0)


@pytest.mark.parametrize("gain_db", [-6.0, 12.0])
def test_compression_point_of_a_known_mixer(tmp_path, gain_db):
    time = np.arange(20001) * 1e-12 + 5e-9
    rf = 0.02 * np.sin(2 * math.pi * 5.15e9 * time)
    output = 0.02 * 10 ** (gain_db / 20) * np.sin(2 * math.pi * 150e6 * time)
    path = str(tmp_path / "compression_-30.raw")
    write_raw(path, {"time": time, "v(rf)": rf, "v(if_n)": 1.9 - output / 2, "v(if_p)": 1.9 + output / 2})
    gain, if_dbm = record.compression_point_figures(record.measure.read_raw(path), 5e9)
    assert gain == pytest.approx(gain_db, abs=1e-6)
    assert if_dbm == pytest.approx(10 * math.log10((0.02 * 10 ** (gain_db / 20)) ** 2 / 2000 / 1e-3), abs=1e-6)
    wrong, _ = record.compression_point_figures(record.measure.read_raw(path), 5.1e9)
    assert wrong > gain_db + 40
    write_raw(path, {"time": time, "v(if_n)": 1.9 - output / 2, "v(if_p)": 1.9 + output / 2})
    with pytest.raises(MeasureError):
        record.compression_point_figures(record.measure.read_raw(path), 5e9)


def test_deck_powers_follow_the_deck(tmp_path):
    assert record.deck_powers(os.path.join(ROOT, "benches", "compression.sp")) == [-30, -18, -14, -11, -8, -5]
    (tmp_path / "bare.sp").write_text("bare\n.end\n")
    with pytest.raises(record.RecordError):
        record.deck_powers(str(tmp_path / "bare.sp"))
    with pytest.raises(record.RecordError):
        record.deck_powers(str(tmp_path / "absent.sp"))


# mismatch samples

@pytest.mark.parametrize("reverse", [False, True])
def test_sample_summary_of_known_samples(reverse):
    values = {sample: 60.0 for sample in range(1, 21)}
    values[4] = 50.0
    values[15] = 40.0
    if reverse:
        values = dict(reversed(list(values.items())))
    summary = record.sample_summary(values)
    numbers = np.array([60.0] * 18 + [50.0, 40.0])
    assert summary["mean_db"] == pytest.approx(numbers.mean())
    assert summary["std_db"] == pytest.approx(numbers.std(ddof=1))
    assert summary["worst_db"] == 40.0
    assert summary["worst_first_db"] == 50.0
    assert summary["failed"] == 0 and summary["samples"] == 20


def test_sample_summary_counts_failed_samples():
    values = {sample: 55.0 + sample for sample in range(1, 21)}
    values[18] = None
    summary = record.sample_summary(values)
    assert summary["failed"] == 1 and summary["worst_first_db"] == 56.0
    values[3] = None
    assert record.sample_summary(values)["worst_first_db"] is None


def test_sample_summary_refuses_too_few_or_nan():
    with pytest.raises(MeasureError):
        record.sample_summary({1: 50.0, 2: None})
    with pytest.raises(MeasureError):
        record.sample_summary({1: 50.0, 2: float("nan")})


# points and signoff's tables

def test_points_as_signoff_names_them():
    assert record.parse_where("tt f_lo=4750000000.0 lowgain=0.0 sample 3") == record.point_key(
        "tt", {"lowgain": 0, "f_lo": 4.75e9}, 3)
    assert record.parse_where("slow_cold lowgain=1.0 temp=105 vdd=3.0") == record.point_key(
        "slow_cold", {"vdd": 3.0, "temp": 105.0, "lowgain": 1})
    assert record.parse_where("tt lowgain=0.0") != record.parse_where("tt lowgain=1.0")
    for garbled in ("", "tt lowgain", "tt lowgain=low", "tt f_lo=5e9 sample x"):
        with pytest.raises(record.RecordError):
            record.parse_where(garbled)


def test_expected_points_cover_every_combination():
    points = record.expected_points(("tt", "fast_hot"), {"f_lo": [4.75e9, 5.75e9], "lowgain": [0, 1]}, 0)
    assert len(points) == 8 and len(set(points)) == 8
    assert record.point_key("fast_hot", {"f_lo": 5.75e9, "lowgain": 1}) in points
    assert len(record.expected_points(("tt",), {"f_lo": [4.75e9]}, 200)) == 200


def test_values_by_point():
    values = record.read_values(os.path.join(CASES, "values.csv"), CONV_FIGURES, "conv")
    high = values[record.point_key("tt", {"f_lo": 4.75e9, "lowgain": 0})]["figures"]
    low = values[record.point_key("tt", {"f_lo": 4.75e9, "lowgain": 1})]["figures"]
    assert high == {"gain_db": 14.9812, "if_margin_db": 43.71, "idd_ma": 6.7012}
    assert low["gain_db"] == 6.4501 and low["idd_ma"] == 7.2803
    assert record.read_values(os.path.join(CASES, "values.csv"), CONV_FIGURES, "s11") == {}


@pytest.mark.parametrize("change", ["14.9812,dB,schematic\ngain_low,tt f_lo=4750000000.0 lowgain=0.0,13.0",
                                   "14.9812,dB,schematic\nunknown_row,tt f_lo=4750000000.0 lowgain=0.0,13.0",
                                   "14.9812,dB,schematic\ngain_low,tt f_lo=4750000000.0 lowgain=0.0,fast"])
def test_values_that_disagree_or_are_garbled_fail(tmp_path, change):
    text = open(os.path.join(CASES, "values.csv")).read().replace("14.9812,dB,schematic", change, 1)
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(record.RecordError):
        record.read_values(str(tmp_path / "values.csv"), CONV_FIGURES, "conv")
    with pytest.raises(record.RecordError):
        record.read_values(str(tmp_path / "absent.csv"), CONV_FIGURES, "conv")


def test_failed_runs_keep_their_rows_with_the_reason(tmp_path):
    out = tmp_path / "gain"
    (out / "spec").mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "values.csv"), out / "spec" / "values.csv")
    post_folder = out / "spec" / "conv" / "slow_cold_f_lo_4750000000.0_lowgain_1.0"
    post_folder.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "post.log"), post_folder / "post.log")
    points = record.expected_points(("tt", "slow_cold", "fast_hot"), {"f_lo": [4.75e9], "lowgain": [0, 1]}, 0)
    found = {key: (folder, figures, reason) for key, folder, figures, reason in
             record.outcomes(str(out), os.path.join(CASES, "sim.log"), "conv", points, CONV_FIGURES)}
    assert len(found) == 6
    folder, figures, reason = found[record.point_key("tt", {"f_lo": 4.75e9, "lowgain": 1})]
    assert figures["gain_db"] == 6.4501 and reason == "" and folder.endswith("tt_f_lo_4750000000.0_lowgain_1.0")
    _, figures, reason = found[record.point_key("slow_cold", {"f_lo": 4.75e9, "lowgain": 0})]
    assert figures == {} and reason.startswith("ngspice: timestep too small")
    _, figures, reason = found[record.point_key("slow_cold", {"f_lo": 4.75e9, "lowgain": 1})]
    assert figures == {} and reason == "measure: the gain never fell by 1.0 dB up to -5.0 dBm"
    _, figures, reason = found[record.point_key("fast_hot", {"f_lo": 4.75e9, "lowgain": 0})]
    assert figures == {} and reason == "signoff ran no such point"
    with pytest.raises(record.RecordError):
        record.outcomes(str(out), str(tmp_path / "absent.log"), "conv", points, CONV_FIGURES)


def test_row_figures_follow_the_include(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "gain_high"\nfigure = "conv.gain_db"\n')
    (tmp_path / "main.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n'
                                        '[[spec]]\nname = "no_iref_vce"\nfigure = "powerup.vce_peak_v"\n')
    assert record.row_figures(str(tmp_path / "main.toml")) == {"gain_high": "conv.gain_db",
                                                               "no_iref_vce": "powerup.vce_peak_v"}
    (tmp_path / "main.toml").write_text("include = [\n")
    with pytest.raises(record.RecordError):
        record.row_figures(str(tmp_path / "main.toml"))


def test_unknown_sweep_fails():
    with pytest.raises(record.RecordError):
        record.sweep_calls("nokit")


# datasheet picks

def load_datasheet():
    import importlib.util
    specification = importlib.util.spec_from_file_location("datasheet", os.path.join(ROOT, "doc", "datasheet.py"))
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


datasheet = load_datasheet()


def write_table(path, text):
    path.write_text("# generated by python3 benches/record.py gain at commit 0000000\n" + text)
    return str(path)


def test_table_with_its_origin_line(tmp_path):
    path = write_table(tmp_path / "gain.csv", "corner,lowgain,gain_db,failure\ntt,0,15.1,\nslow_cold,0,,timestep\n")
    comment, rows = datasheet.read_table(path, ["corner", "gain_db"])
    assert comment.startswith("generated by python3 benches/record.py gain")
    assert len(rows) == 2 and datasheet.number(rows[1], "gain_db") is None
    assert [row["corner"] for row in datasheet.failed(rows)] == ["slow_cold"]


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(str(tmp_path / "absent.csv"), ["corner"])
    path = write_table(tmp_path / "short.csv", "corner,lowgain\ntt,0\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(path, ["corner", "gain_db"])
    path = write_table(tmp_path / "empty.csv", "corner,gain_db\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(path, ["corner", "gain_db"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.number({"gain_db": "high"}, "gain_db")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.number({"gain_db": "nan"}, "gain_db")


@pytest.mark.parametrize("reverse", [False, True])
def test_extreme_picks_in_either_order_and_skips_failures(reverse):
    rows = [{"corner": "tt", "gain_db": "15.2"}, {"corner": "slow_cold", "gain_db": "14.1"},
            {"corner": "fast_hot", "gain_db": ""}, {"corner": "ff", "gain_db": "16.0"}]
    rows = rows[::-1] if reverse else rows
    assert datasheet.extreme(rows, "gain_db", False) == (14.1, {"corner": "slow_cold", "gain_db": "14.1"})
    assert datasheet.extreme(rows, "gain_db", True)[0] == 16.0
    with pytest.raises(datasheet.DatasheetError):
        datasheet.extreme([{"gain_db": ""}], "gain_db", True)


def test_corner_spread_takes_the_widest_frequency():
    rows = [{"f": "1", "gain_db": "15.0"}, {"f": "1", "gain_db": "14.0"}, {"f": "2", "gain_db": "15.5"},
            {"f": "2", "gain_db": "13.0"}, {"f": "2", "gain_db": ""}, {"f": "3", "gain_db": "9.0"}]
    assert datasheet.corner_spread(rows, "gain_db", "f") == (2.5, "2")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_spread(rows[-1:], "gain_db", "f")


def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(str(tmp_path / "report.json"))
    (tmp_path / "report.json").write_text('{"verdict": "PASS"}')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(str(tmp_path / "report.json"))


def test_model_rows_say_when_the_model_is_missing():
    rows = datasheet.model_rows(None, [])
    assert all("runs/model.csv does not exist" in row[3] for row in rows)
    model = [{"corner": "tt", "gain_high_db": "15.5", "gain_low_db": "6.0", "iip3_low_dbm": "2.0",
              "iip3_high_dbm": "-4.0", "p1db_high_dbm": "-11.0", "nf_ssb_high_db": "13.0"},
             {"corner": "slow_cold", "gain_high_db": "15.0", "gain_low_db": "5.5", "iip3_low_dbm": "1.0",
              "iip3_high_dbm": "-5.0", "p1db_high_dbm": "-12.5", "nf_ssb_high_db": "13.8"}]
    gain = [{"corner": "tt", "lowgain": "0", "f_rf_hz": "5150000000", "gain_db": "14.9"}]
    rows = {row[0]: row for row in datasheet.model_rows(model, gain)}
    assert rows["Low-range IIP3"][3] == "1.00 dBm" and rows["Low-range IIP3"][4] == "slow_cold"
    assert rows["High-range single-sideband NF (stretch, an estimate from .noise)"][3] == "13.80 dB"
    assert rows["Model gain less extracted gain, high range"][3] == "+0.60 dB"


def test_origin_line_gives_command_and_commit():
    command, commit = datasheet.origin("generated by python3 benches/record.py s11 -j 4 at commit 6fb5f2c, from the "
                                       "runs in build/signoff/sweeps/s11, and not edited by hand")
    assert command == "`python3 benches/record.py s11 -j 4`" and commit == "commit 6fb5f2c"
    assert datasheet.origin("generated by make at commit 84e7cd1 with uncommitted changes, from")[1] == \
        "commit 84e7cd1 with uncommitted changes"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.origin("written by hand")


def test_gain_sweep_covers_the_band_in_50_mhz_steps():
    (call, bench, corners, conditions, samples), = record.sweep_calls("gain")
    frequencies = conditions["f_lo"]
    assert bench == "conv" and corners == ("tt", "slow_cold", "fast_hot") and samples == 0
    assert len(frequencies) == 21 and frequencies[0] == 4.75e9 and frequencies[-1] == 5.75e9
    assert np.allclose(np.diff(frequencies), 50e6)
    command = record.sim_command(bench, corners, conditions, samples, "out", 4)
    assert "f_lo=4.75e+09,4.8e+09" in " ".join(command) and command[-4:] == ["--out", "out", "-j", "4"]


def test_signoff_rows_show_open_and_stretch_rows():
    report = {"verdict": "OPEN", "figures": {}, "checks": {
        "spec": {"status": "open", "items": [
            {"name": "s11", "status": "pass", "text": "-17.5 dB (at most -10) at fast_hot"},
            {"name": "iip3_low", "status": "fail", "text": "no bench", "pending": "the model is not built"},
            {"name": "corners", "status": "pass", "text": "tt, slow_cold, fast_hot"}],
            "notes": ["stretch row p1db_high, missed on the schematic: -12.312 dBm (at least -12) at slow_cold",
                      "supply_current: the specification sets supply current at the typical corner"]},
        "goals": {"status": "open", "items": [{"name": "spread", "status": "error", "text": "x" * 160 + "; it has y"}]}}}
    rows = datasheet.signoff_rows(report, "mixer")
    assert [row[1:3] for row in rows] == [["s11", "pass"], ["iip3_low", "open"],
                                          ["p1db_high", "missed on the schematic (stretch)"], ["spread", "error"]]
    assert rows[2][3].startswith("-12.312 dBm") and rows[3][3] == "x" * 160


def test_pin_table_follows_the_top_level(tmp_path):
    datasheet.check_pins(os.path.join(ROOT, "spice", "navband_micromixer.spice"))
    (tmp_path / "top.spice").write_text(".subckt navband_micromixer vcc gnd rf lo_n lo_p if_p if_n iref lowgain\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.check_pins(str(tmp_path / "top.spice"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.check_pins(str(tmp_path / "absent.spice"))


def test_sequencing_rows_split_the_iref_levels():
    rows = []
    for case, level in (("powerup", "off"), ("powerup_no_iref", "off"), ("range_switch", "-5"), ("startup", "off"),
                        ("startup_signals", "-5"), ("startup_signals", "-2")):
        rows.append({"case": case, "corner": "tt", "temp": "-40", "lowgain": "0", "iref_fraction": "1",
                     "lo_dbm": level, "vce_peak_v": "1.2", "settle_ns": "", "failure": ""})
    for level, lo, peak in (("0", "-5", "1.40"), ("0.15", "0", "1.48"), ("0.15", "-5", "1.45")):
        rows.append({"case": "vce_no_iref", "corner": "fast_hot", "temp": "105", "lowgain": "1", "iref_fraction": level,
                     "lo_dbm": lo, "vce_peak_v": peak, "settle_ns": "", "failure": ""})
    for order in (rows, rows[::-1]):
        found = {row[1]: row for row in datasheet.sequencing_rows(order)}
        assert found["iref absent, LO at -5 dBm and 4.75 GHz, RF at -12 dBm"][2] == "1.400 V"
        assert found["iref at 15% of 200 uA, LO at -5 and 0 dBm and 4.75 GHz, RF at -12 dBm"][2] == "1.480 V"
        assert "20 ns supply edge with iref present, LO and RF off" in found
        assert "20 ns supply edge with iref present, LO at -5 and -2 dBm and 4.75 GHz, RF at -12 dBm" in found
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sequencing_rows(rows[1:])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sequencing_rows(rows + [dict(rows[0], case="unknown")])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sequencing_rows(rows + [dict(rows[0], lo_dbm="-5")])


# figures printed by the model bench

MODEL_LOG = ("gain_high_db = 15.6633\ngain_low_db = 6.7847\niip3_low_dbm = 5.4867\niip3_high_dbm = 1.18\n"
             "p1db_high_dbm = -9.34\nnf_ssb_high_db = 11.3234\nnote: the noise figure is an estimate from .noise\n")


def test_printed_figures_of_a_known_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(MODEL_LOG)
    found = record.printed_figures(str(path), record.MODEL_FIGURES)
    assert found["iip3_low_dbm"] == pytest.approx(5.4867)
    assert found["p1db_high_dbm"] == pytest.approx(-9.34)


def test_printed_figures_fail_on_a_missing_figure(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(MODEL_LOG.replace("nf_ssb_high_db = 11.3234\n", ""))
    with pytest.raises(record.RecordError):
        record.printed_figures(str(path), record.MODEL_FIGURES)


def test_printed_figures_fail_on_a_garbled_value(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(MODEL_LOG.replace("5.4867", "5.48.67"))
    with pytest.raises(record.RecordError):
        record.printed_figures(str(path), record.MODEL_FIGURES)


def test_printed_figures_fail_without_a_log(tmp_path):
    with pytest.raises(record.RecordError):
        record.printed_figures(str(tmp_path / "command.log"), record.MODEL_FIGURES)


# overdrive and lo power sweeps

def overdrive_row(corner, power, value, failure=""):
    return {"corner": corner, "temp": "105", "lowgain": "0", "lo_dbm": "-2", "rf_dbm": f"{power:g}",
            "vce_max_v": "" if value is None else f"{value:.4f}", "failure": failure}


@pytest.mark.parametrize("reverse", [False, True])
def test_safe_rf_power_is_the_last_before_any_case_passes_the_limit(reverse):
    rows = [overdrive_row("tt", -10, 1.30), overdrive_row("fast_hot", -10, 1.42),
            overdrive_row("tt", -5, 1.38), overdrive_row("fast_hot", -5, 1.49),
            overdrive_row("tt", -2, 1.46), overdrive_row("fast_hot", -2, 1.53),
            overdrive_row("tt", 0, 1.62), overdrive_row("fast_hot", 0, 1.48)]
    rows = rows[::-1] if reverse else rows
    assert record.safe_rf_dbm(rows) == (-5.0, -2.0)


def test_safe_rf_power_with_every_point_held_or_none():
    held = [overdrive_row("tt", power, 1.2) for power in (-10, -5, 0)]
    assert record.safe_rf_dbm(held) == (0.0, None)
    over = [overdrive_row("tt", power, 1.6) for power in (-10, -5, 0)]
    assert record.safe_rf_dbm(over) == (None, -10.0)


def test_safe_rf_power_refuses_a_failed_point_below_the_first_overstress():
    with pytest.raises(MeasureError):
        record.safe_rf_dbm([overdrive_row("tt", -10, 1.2), overdrive_row("tt", -5, None, "timestep too small")])
    beyond = [overdrive_row("tt", -10, 1.2), overdrive_row("fast_hot", -5, 1.7),
              overdrive_row("tt", 0, None, "timestep too small")]
    for order in (beyond, beyond[::-1]):
        assert record.safe_rf_dbm(order) == (-10.0, -5.0)


def test_safe_rf_power_refuses_a_garbled_point():
    with pytest.raises(MeasureError):
        record.safe_rf_dbm([overdrive_row("tt", -10, float("nan"))])
    with pytest.raises(ValueError):
        record.safe_rf_dbm([dict(overdrive_row("tt", -10, 1.2), vce_max_v="1.2.0")])
    with pytest.raises(MeasureError):
        record.safe_rf_dbm([])


def test_overdrive_and_lo_power_sweeps_reach_their_ends():
    (call, bench, corners, conditions, samples), = record.sweep_calls("overdrive")
    assert bench == "vce" and corners == record.CORNERS and samples == 0
    assert max(conditions["rf_dbm"]) == 0 and conditions["vdd"] == [3.6] and conditions["temp"] == [-40, 105]
    assert conditions["lowgain"] == [0, 1]
    gain, isolation = record.sweep_calls("lo_power")
    assert gain[1] == "conv" and min(gain[3]["lo_dbm"]) == -8 and max(gain[3]["lo_dbm"]) == 0
    assert isolation[1] == "isolation" and isolation[4] == 10 and isolation[3]["lo_dbm"] == gain[3]["lo_dbm"]
    command = " ".join(record.sim_command(*isolation[1:], "out", 2))
    assert "--at lo_dbm=-8,-6,-5,-4,-2,0" in command and "--samples 10" in command


def fake_outcomes(monkeypatch, points):
    """call_outcomes answering from a list of (bench, corner, conditions, sample, figures, reason)."""
    def outcomes(call, bench, corners, conditions, samples, figures):
        return [((corner, tuple(sorted(values.items())), sample), "", found, reason)
                for kind, corner, values, sample, found, reason in points if kind == bench]
    monkeypatch.setattr(record, "call_outcomes", outcomes)


@pytest.mark.parametrize("reverse", [False, True])
def test_lo_power_tables_take_the_worst_sample_of_each_corner_and_level(tmp_path, monkeypatch, reverse):
    points = [("conv", "tt", {"lo_dbm": -8.0, "lowgain": 0.0, "f_lo": 5e9}, None,
               {"gain_db": 14.5, "if_margin_db": 40.0, "idd_ma": 7.6}, "")]
    for sample, (tt, hot) in enumerate(((55.0, 48.0), (52.5, 51.0), (60.0, 47.5)), start=1):
        points += [("isolation", "tt", {"lo_dbm": -8.0, "lowgain": 0.0, "f_lo": 4.75e9}, sample,
                    {"lo_if_db": tt}, ""),
                   ("isolation", "fast_hot", {"lo_dbm": -8.0, "lowgain": 0.0, "f_lo": 4.75e9}, sample,
                    {"lo_if_db": hot}, "")]
    fake_outcomes(monkeypatch, points[::-1] if reverse else points)
    monkeypatch.setattr(record, "RUNS", str(tmp_path))
    assert record.tabulate_lo_power({"command": "test", "commit": "commit 0000000", "calls": []}, {}) == 0
    _, rows = datasheet.read_table(str(tmp_path / "lo_power_isolation.csv"), ["corner", "worst_db"])
    assert {row["corner"]: row["worst_db"] for row in rows} == {"tt": "52.50", "fast_hot": "47.50"}
    _, rows = datasheet.read_table(str(tmp_path / "lo_power_gain.csv"), ["corner", "gain_db"])
    assert rows[0]["lo_dbm"] == "-8" and rows[0]["gain_db"] == "14.500"


def test_overdrive_table_keeps_a_failed_point_with_its_reason(tmp_path, monkeypatch):
    conditions = {"vdd": 3.6, "temp": 105.0, "lowgain": 0.0, "lo_dbm": -2.0, "f_lo": 5e9, "iref_on": 1.0}
    fake_outcomes(monkeypatch, [("vce", "slow_cold", dict(conditions, rf_dbm=-8.0), None, {"vce_max_v": 1.459}, ""),
                                ("vce", "slow_cold", dict(conditions, rf_dbm=0.0), None, {}, "timestep too small")])
    monkeypatch.setattr(record, "RUNS", str(tmp_path))
    assert record.tabulate_overdrive({"command": "test", "commit": "commit 0000000", "calls": []}, {}) == 1
    _, rows = datasheet.read_table(str(tmp_path / "overdrive.csv"), ["rf_dbm", "vce_max_v", "failure"])
    assert [(row["rf_dbm"], row["vce_max_v"], row["failure"]) for row in rows] == \
        [("-8", "1.4590", ""), ("0", "", "timestep too small")]
    with pytest.raises(MeasureError):
        record.safe_rf_dbm([dict(rows[1], corner="slow_cold", temp="105")])


# lo route sweep

SUMMARY = "op_tail_v=1.8251, lo_amp_v=0.3058, zin_re_ohm=106.27, idd_ma=4.425, vce_max_v=1.1431"


def test_summary_figures_of_a_known_line():
    found = record.summary_figures(SUMMARY, record.LO_ROUTE_FIGURES)
    assert found == {"lo_amp_v": 0.3058, "idd_ma": 4.425, "vce_max_v": 1.1431}


@pytest.mark.parametrize("text", [SUMMARY.replace("0.3058", "0.30.58"), SUMMARY.replace("lo_amp_v=0.3058, ", ""),
                                  "ngspice: timestep too small; see run.log", ""])
def test_summary_figures_fail_on_a_garbled_or_short_line(text):
    with pytest.raises(record.RecordError):
        record.summary_figures(text, record.LO_ROUTE_FIGURES)


def test_lo_route_sweep_adds_the_route_budget_at_slow_cold():
    (call, bench, corners, conditions, samples), = record.sweep_calls("lo_route")
    assert bench == "block_lo_buffer" and corners == ("slow_cold",) and samples == 0
    assert conditions == {"f_lo": [5.75e9], "route_lo_q": [0, 20e-15], "route_collector": [0, 30e-15]}
    command = " ".join(record.sim_command(*record.sweep_calls("lo_route")[0][1:], "out", 2))
    assert "--at route_lo_q=0,2e-14" in command and "--at route_collector=0,3e-14" in command


def test_lo_route_table_keeps_every_point_and_its_failure(tmp_path, monkeypatch):
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    shutil.copy(os.path.join(CASES, "lo_route.log"), scratch / "lo_route.log")
    monkeypatch.setattr(record, "SCRATCH", str(scratch))
    monkeypatch.setattr(record, "OUT", str(tmp_path / "out"))
    monkeypatch.setattr(record, "RUNS", str(tmp_path))
    assert record.tabulate_lo_route({"command": "test", "commit": "commit 0000000", "calls": []}, {}) == 2
    _, rows = datasheet.read_table(str(tmp_path / "lo_route.csv"),
                                   ["route_lo_q_ff", "route_collector_ff", "lo_amp_v", "failure"])
    found = {(row["route_lo_q_ff"], row["route_collector_ff"]): (row["lo_amp_v"], row["failure"]) for row in rows}
    assert found[("0", "0")] == ("0.3058", "")
    assert found[("20", "30")] == ("0.2875", "")
    assert found[("20", "0")][0] == "" and found[("20", "0")][1].startswith("ngspice: timestep too small")
    assert found[("0", "30")] == ("", "signoff ran no such point")
    with pytest.raises(record.RecordError):
        monkeypatch.setattr(record, "SCRATCH", str(tmp_path / "absent"))
        record.tabulate_lo_route({"command": "test", "commit": "commit 0000000", "calls": []}, {})


# the LO level of a deck, and the bias_route sweep

@pytest.mark.parametrize("bench, expected", [("startup", "off"), ("powerup", "off"), ("iref_step", "-5"),
                                             ("wake", "0")])
def test_deck_lo_dbm_reads_each_deck(bench, expected):
    assert record.lo_text(record.deck_lo_dbm(bench, os.path.join(ROOT, "benches"))) == expected


@pytest.mark.parametrize("text", [".param f_lo=5e9 lowgain=0\n", ".param f_lo=5e9 lo_dbm=-5x\n", None])
def test_deck_lo_dbm_fails_on_a_missing_or_garbled_level(tmp_path, text):
    if text is not None:
        (tmp_path / "deck.sp").write_text("title\n" + text)
    with pytest.raises(record.RecordError):
        record.deck_lo_dbm("deck", str(tmp_path))


def test_bias_route_sweep_adds_50_ff_to_the_three_sequencing_benches():
    calls = record.sweep_calls("bias_route")
    assert [bench for _, bench, _, _, _ in calls] == ["startup", "powerup", "iref_step"]
    for _, bench, corners, conditions, samples in calls:
        assert corners == record.CORNERS and samples == 0
        assert conditions["route_bias"] == [0, 50e-15] and conditions["vdd"] == [3.6]
        assert "--at route_bias=0,5e-14" in " ".join(record.sim_command(bench, corners, conditions, 0, "out", 2))
    for bench in ("startup", "powerup", "iref_step"):
        with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
            deck = handle.read()
        assert "{route_bias}" in deck and ".param route_bias=0" in deck


def test_bias_route_table_keeps_every_point_and_its_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "CORNERS", ("tt",))
    monkeypatch.setattr(record, "SCRATCH", str(tmp_path / "scratch"))
    monkeypatch.setattr(record, "OUT", str(tmp_path / "out"))
    monkeypatch.setattr(record, "RUNS", str(tmp_path))
    monkeypatch.chdir(ROOT)
    os.makedirs(tmp_path / "scratch")
    figures = {"startup_vce": "startup.vce_peak_v", "powerup_vce": "powerup.vce_peak_v",
               "iref_step_vce": "iref_step.vce_max_v"}
    row_of = {"startup": "startup_vce", "powerup": "powerup_vce", "iref_step": "iref_step_vce"}
    expected = {}
    for call, bench, corners, conditions, samples in record.sweep_calls("bias_route"):
        lines, log = ["row,where,value,unit,netlist"], []
        for index, (corner, values, _) in enumerate(record.expected_points(corners, conditions, samples)):
            where = " ".join([corner] + [f"{key}={value!r}" for key, value in values])
            named = dict(values)
            if bench == "powerup" and index == 0:
                log.append(f"{bench} {where}: ngspice: timestep too small; see run.log")
                expected[(bench, named["temp"], named["lowgain"], named["route_bias"])] = None
                continue
            value = 1.3 + 0.01 * index + 0.1 * (named["route_bias"] > 0)
            lines.append(f"{row_of[bench]},{where},{value:.4f},V,schematic")
            log.append(f"{bench} {where}: vce={value:.4f}")
            expected[(bench, named["temp"], named["lowgain"], named["route_bias"], named.get("lo_dbm"))] = value
        folder = tmp_path / "out" / call / "spec"
        os.makedirs(folder)
        (folder / "values.csv").write_text("\n".join(lines) + "\n")
        (tmp_path / "scratch" / f"{call}.log").write_text("\n".join(log) + "\n")
    assert record.tabulate_bias_route({"command": "test", "commit": "commit 0000000", "calls": []}, figures) == 1
    with open(tmp_path / "bias_route.csv") as handle:
        lines = [line.rstrip("\n").split(",") for line in handle if not line.startswith("#")]
    header, rows = lines[0], lines[1:]
    assert header == ["bench", "corner", "temp", "lowgain", "lo_dbm", "route_bias_ff", "vce_peak_v", "failure"]
    assert len(rows) == 8 + 8 + 16
    assert {row[5] for row in rows} == {"0", "50"}
    assert {row[4] for row in rows if row[0] != "iref_step"} == {"off"}
    assert {row[4] for row in rows if row[0] == "iref_step"} == {"-5", "0"}
    failed = [row for row in rows if row[-1]]
    assert len(failed) == 1 and failed[0][0] == "powerup" and failed[0][6] == ""
    assert failed[0][-1].startswith("ngspice: timestep too small")
    for row in rows:
        if row[-1]:
            continue
        key = (row[0], float(row[2]), float(row[3]), float(row[5]) * 1e-15,
               float(row[4]) if row[0] == "iref_step" else None)
        assert float(row[6]) == pytest.approx(expected[key], abs=1e-4)


# start-up sweep with every cell extracted

def test_startup_extracted_sweep_runs_the_extracted_configuration():
    main, overdrive = record.sweep_calls("startup_extracted")
    assert main[1] == overdrive[1] == "startup_signals" and main[2] == record.CORNERS
    assert main[3]["lo_dbm"] == [-5, -2] and main[3]["rf_dbm"] == [-12] and main[3]["lowgain"] == [0, 1]
    assert main[3]["extracted_cells"] == overdrive[3]["extracted_cells"] == [1]
    assert overdrive[3]["rf_dbm"] == [-8] and overdrive[3]["temp"] == [-40, 105]
    command = record.sim_command(*main[1:], "out", 2, record.sweep_config("startup_extracted"))
    assert command[2] == "benches/extracted.toml"
    assert record.sweep_config("sequencing") == record.CONFIG


@pytest.mark.parametrize("reverse", [False, True])
def test_startup_extracted_table_names_the_worst_device_and_keeps_a_failure(tmp_path, monkeypatch, reverse):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "post.log").write_text("device xdut.xinput.xq_cc: 1.2950 V\ndevice xdut.xquad.xq4: 1.1387 V\n"
                                     "vce_max_v = 1.295\n")
    conditions = {"vdd": 3.6, "temp": 105.0, "lowgain": 0.0, "lo_dbm": -5.0, "rf_dbm": -12.0}
    points = [("startup_extracted", "slow_cold", conditions, None, {"vce_max_v": 1.295}, ""),
              ("startup_extracted", "fast_hot", dict(conditions, temp=-40.0), None, {}, "timestep too small")]
    points = points[::-1] if reverse else points

    def outcomes(call, bench, corners, conditions, samples, figures):
        return [((corner, tuple(sorted(values.items())), sample), str(folder) if found else "", found, reason)
                for kind, corner, values, sample, found, reason in points if call == "startup_extracted"]
    monkeypatch.setattr(record, "call_outcomes", outcomes)
    monkeypatch.setattr(record, "RUNS", str(tmp_path))
    assert record.tabulate_startup_extracted({"command": "test", "commit": "commit 0000000", "calls": []}, {}) == 1
    _, rows = datasheet.read_table(str(tmp_path / "startup_extracted.csv"), ["corner", "vce_max_v", "device"])
    found = {row["corner"]: (row["vce_max_v"], row["device"], row["failure"]) for row in rows}
    assert found["slow_cold"] == ("1.2950", "xdut.xinput.xq_cc", "")
    assert found["fast_hot"] == ("", "", "timestep too small")


def test_worst_device_fails_without_a_post_log_or_a_device(tmp_path):
    with pytest.raises(record.RecordError):
        record.worst_device(str(tmp_path))
    with pytest.raises(record.RecordError):
        record.worst_device("")
    (tmp_path / "post.log").write_text("vce_max_v = 1.2\n")
    with pytest.raises(record.RecordError):
        record.worst_device(str(tmp_path))


@pytest.mark.parametrize("sweep", ["sequencing", "bias_route", "overdrive", "startup_extracted"])
def test_each_call_names_every_condition_of_a_row_of_its_bench(sweep):
    # signoff names a point by the row's conditions and the call's together, so a call that leaves out a
    # condition that every row of its bench pins finds none of its points
    rows = record.config_entries(record.sweep_config(sweep))
    for call, bench, corners, conditions, samples in record.sweep_calls(sweep):
        pinned = [set(row.get("at", {})) for row in rows if row.get("figure", "").split(".")[0] == bench]
        assert any(keys <= set(conditions) for keys in pinned), f"{call} leaves out a condition of every row"
