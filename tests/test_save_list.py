import math
import os
import shutil

import numpy as np
import pytest

import measure
import save_list
from measure import MeasureError
from rawfile import write_raw

CASE = os.path.join(os.path.dirname(__file__), "cases", "save_list")
TERMINALS = ["out", "xdut.xcore.mid", "xdut.xcore.e_in"]


def run_folder(tmp_path):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(os.path.join(CASE, name), tmp_path / name)
    return str(tmp_path)


def raw_name(node):
    return node if node.startswith("i(") else f"v({node})"


# the list itself

def test_save_list_names_every_npn_terminal_of_both_files(tmp_path):
    folder = run_folder(tmp_path)
    assert measure.save_list(folder, "vce") == TERMINALS
    assert measure.save_list(folder, "powerup") == ["i(vvcc)", "xdut.vb_cb", "xdut.vb_quad"] + TERMINALS


def test_save_list_follows_a_device_added_to_a_cell(tmp_path):
    folder = run_folder(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text(cells.read_text().replace(".ends core", "Xq_new vcc out tail gnd npn13g2 nx=1\n.ends core"))
    assert measure.save_list(folder, "vce") == TERMINALS[:1] + ["vcc", "xdut.xcore.tail"] + TERMINALS[1:]


def test_save_list_script_sets_the_list(tmp_path):
    folder = run_folder(tmp_path)
    assert save_list.main(["vce", "--folder", folder]) == 0
    text = (tmp_path / "save_list.ngs").read_text()
    assert text == "*ng_script\nset post_nodes = ( out xdut.xcore.mid xdut.xcore.e_in )\n"


@pytest.mark.parametrize("missing", ["run.sp", "cells.spice"])
def test_save_list_fails_without_a_netlist(tmp_path, capsys, missing):
    folder = run_folder(tmp_path)
    os.remove(tmp_path / missing)
    with pytest.raises(MeasureError):
        measure.save_list(folder, "vce")
    assert save_list.main(["vce", "--folder", folder]) == 1
    assert capsys.readouterr().out.startswith("Error: save list: no netlist")
    assert not (tmp_path / "save_list.ngs").exists()


def test_save_list_fails_without_an_npn_or_for_an_unknown_post(tmp_path):
    folder = run_folder(tmp_path)
    with pytest.raises(MeasureError):
        measure.save_list(folder, "conv")
    (tmp_path / "cells.spice").write_text(".subckt core vcc gnd in out\n.ends core\n")
    with pytest.raises(MeasureError):
        measure.save_list(folder, "vce")


# each walking post reads from the saved nodes alone, and fails without any one of them

def saved_waves(folder, post):
    time = np.arange(8001) * 1e-12
    carrier = 2 * math.pi * 4.75e9 * time
    waves = {"time": time}
    for index, node in enumerate(measure.save_list(folder, post)):
        waves[raw_name(node)] = 1.0 + 0.1 * index + 1e-3 * np.cos(carrier)
    return waves


def run_post(folder, post):
    if post == "vce":
        return measure.bench_vce(folder)
    if post == "vce_supply":
        return measure.bench_vce(folder, supply=True)
    if post == "powerup":
        return measure.bench_powerup(folder, 1e-9, "vce.raw")
    if post == "standby":
        return measure.bench_standby(folder, 4e-9, 4e-9, window=2e-9, waveform="vce.raw")
    return measure.bench_lo_buffer(folder, 4.75e9) + measure.bench_vce(folder, "lo_buffer.raw")


@pytest.mark.parametrize("post", sorted(measure.POST_NODES))
def test_post_reads_only_saved_nodes(tmp_path, post):
    folder = run_folder(tmp_path)
    waveform = "lo_buffer.raw" if post == "lo_buffer" else "vce.raw"
    waves = saved_waves(folder, post)
    write_raw(str(tmp_path / waveform), waves)
    assert run_post(folder, post)
    for name in list(waves)[1:]:
        write_raw(str(tmp_path / waveform), {key: value for key, value in waves.items() if key != name})
        with pytest.raises(MeasureError, match="missing"):
            run_post(folder, post)
