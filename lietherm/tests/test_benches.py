"""Converter bench script tests"""

import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


converter = load("converter")
logic_spice = load("logic_spice")


def run_with(vbe0, vbe1, clock0=100e-6):
    time = np.linspace(0, clock0 + 50 * converter.PERIOD, 200001)
    return {"clock0": clock0, "time": time, "vbe0": vbe0(time), "vbe1": vbe1(time)}


def test_frontend_means_sample_the_filtered_phases():
    # Make vbe0 step up by 10 mV at clock 2, so only the filtered phases see the higher value
    clock0 = 100e-6
    run = run_with(lambda t: np.where(t > clock0 + 2 * converter.PERIOD, 0.675, 0.665), lambda t: 0.611 + 0 * t, clock0)
    vbe0, dvbe = converter.frontend_means(run, "fast")
    assert vbe0 == pytest.approx(0.675, abs=1e-6)
    assert dvbe == pytest.approx(0.064, abs=1e-6)


def test_frontend_means_average_both_phases():
    # Make vbe1 differ between the two halves of each clock
    clock0 = 100e-6
    phase = lambda t: ((t - clock0) % converter.PERIOD) < converter.PERIOD / 2
    run = run_with(lambda t: 0.665 + 0 * t, lambda t: np.where(phase(t), 0.600, 0.620), clock0)
    _, dvbe = converter.frontend_means(run, "fast")
    assert dvbe == pytest.approx(0.055, abs=1e-4)


def test_frontend_means_need_the_whole_conversion():
    run = run_with(lambda t: 0.665 + 0 * t, lambda t: 0.611 + 0 * t)
    with pytest.raises(RuntimeError):
        converter.frontend_means(run, "fine")


class Finished:
    pid = 0


def test_finish_run_reads_code_and_fails_without_one(tmp_path, monkeypatch):
    monkeypatch.setattr(converter.os, "wait4", lambda pid, options: (pid, 0, type("u", (), {"ru_utime": 1.5, "ru_stime": 0.5})()))
    (tmp_path / "wave_t.txt").write_text("time v(a) v(b) i(c) i(d) v(e)\n0 0.66 0.61 -1e-5 -1e-6 3.3\n1e-3 0.66 0.61 -1e-5 -1e-6 3.3\n")
    log = "lietherm: clock0 speed=1 time_ns=155001\nlietherm: bits=01 time_ns=165001\nlietherm: done code=7183 time_ns=575003\n"
    log += "Transient iterations = 4000\nAccepted timepoints = 1000\nRejected timepoints = 200\nTransient analysis time = 50.5\n"
    (tmp_path / "converter_t.log").write_text(log)
    result = converter.finish_run(Finished(), tmp_path, "t")
    # The waveform ends at 1 ms, that is 100 clocks
    assert result["cost"] == pytest.approx({"accepted": 10, "rejected": 2, "iterations": 40, "seconds": 0.505})
    assert result["code"] == 7183
    assert result["clock0"] == pytest.approx(145.001e-6)
    assert result["pairs"] == ["01"]
    assert result["seconds"] == 2.0
    (tmp_path / "converter_t.log").write_text("lietherm: clock0 speed=1 time_ns=155001\n")
    with pytest.raises(RuntimeError, match="no finished conversion"):
        converter.finish_run(Finished(), tmp_path, "t")
    (tmp_path / "converter_t.log").write_text(log.replace("Accepted timepoints", "Accepted points"))
    with pytest.raises(RuntimeError, match="rusage"):
        converter.finish_run(Finished(), tmp_path, "t")
    (tmp_path / "converter_t.log").write_text("Warning: Dynamic gmin stepping failed\nNote: Transient op started\n" + log)
    with pytest.raises(RuntimeError, match="operating point"):
        converter.finish_run(Finished(), tmp_path, "t")
    (tmp_path / "converter_t.log").write_text(log + "tran simulation(s) aborted\n")
    with pytest.raises(RuntimeError, match="failed"):
        converter.finish_run(Finished(), tmp_path, "t")


def test_logic_spice_maps_ports_and_supplies(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    netlist = tmp_path / "top.json"
    netlist.write_text(json.dumps({"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        "cells": {"u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [3]}}},
        "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}}}}}))
    text = logic_spice.convert(netlist, cells, "top")
    assert ".subckt top a y vddd vss" in text
    assert "x0 y a vddd vss sg13g2_inv_1" in text


def test_logic_spice_refuses_unknown_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    netlist = tmp_path / "top.json"
    netlist.write_text(json.dumps({"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}},
        "cells": {"u1": {"type": "sg13g2_nand9_1", "connections": {"A": [2]}}},
        "netnames": {"a": {"bits": [2]}}}}}))
    with pytest.raises(ValueError, match="sg13g2_nand9_1"):
        logic_spice.convert(netlist, cells, "top")


def test_repeated_time_points_keep_the_last():
    data = np.array([[0.0, 1e-6, 1e-6, 2e-6], [0.0, 1.0, 2.0, 3.0]])
    kept = converter.distinct_times(data, "case")
    assert kept[0].tolist() == [0.0, 1e-6, 2e-6]
    assert kept[1].tolist() == [0.0, 2.0, 3.0]


def test_time_falling_back_fails():
    data = np.array([[0.0, 2e-6, 1e-6], [0.0, 1.0, 2.0]])
    with pytest.raises(RuntimeError, match="falls back"):
        converter.distinct_times(data, "case")
