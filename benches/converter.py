#!/usr/bin/env python3
"""Whole-converter benches"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lietherm import crossings, load_constants, reading_from_code, reading_from_vbe, z_from_vbe  # noqa: E402
from lietherm.measure import average_current  # noqa: E402

PERIOD = 10e-6
CLOCK_DELAY = 5e-6
CLOCKS = {"fine": 160, "fast": 40}
RESET_TIME = 1e-6
EN_TIME = 2e-6
STARTUP_ALLOWANCE = 200e-6
BUFFER_OHMS = 3.6e3
SUPPLY_CLOCKS = 10
SUPPLY_STOP_CLOCK = 27
SLOW_RAMP = 1e-3
PRODUCT_WAIT_CLOCKS = 128
BENCH_WAIT_CLOCKS = 8
TAIL_CLOCKS = 4
LOGIC_CLOCKS = 18
LOGIC_FIRST_CLOCK = 10
RIPPLE_HZ = 237e3
RIPPLE_VPP = 0.1
# Longest time step of the converter runs. Every event of the clock path ends within 50 ns of its
# clock edge, so nothing can fall inside a long step.
MAX_STEP = 250e-9
# Truncation tolerance at a settled supply
# ngspice forces trtol 1 with XSPICE devices, and xtrtol gives its default of 7 back. The supply
# ramp keeps trtol 1, where looser settings stopped on earlier clock paths.
XTRTOL = 7
LOGIC_OUTPUTS = (["clk_a", "clk_an", "en_a", "en_an", "rst_a", "rst_an", "chop_set", "chop_clr"]
                 + [f"dem_set{i}" for i in range(8, -1, -1)] + [f"dem_clr{i}" for i in range(8, -1, -1)] + ["done"])
TOP_PINS = (["clk_a", "clk_an", "en_a", "en_an", "rst_a", "rst_an", "chop_set", "chop_clr"]
            + [f"dem_set{i}" for i in range(9)] + [f"dem_clr{i}" for i in range(9)])


def setting(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise RuntimeError(f"{name} is not set: run this bench from signoff")
    return value


def logic_image(product_wait=False):
    image = ROOT / "build" / "rtl" / ("lietherm_cosim_product.vvp" if product_wait else "lietherm_cosim.vvp")
    if not image.is_file():
        raise RuntimeError(f"{image} is missing: run make first")
    return image


def write_spiceinit(folder):
    kit = Path(setting("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")


def deck(speed, ripple, folder, tag, stop_clock=None, ramp=False):
    vdd = float(setting("SIGNOFF_VDD"))
    vddd = float(setting("SIGNOFF_VDDD"))
    stop = stop_clock * PERIOD + CLOCK_DELAY if stop_clock else STARTUP_ALLOWANCE + (CLOCKS[speed] + TAIL_CLOCKS) * PERIOD
    if ramp:
        stop += SLOW_RAMP + (PRODUCT_WAIT_CLOCKS - BENCH_WAIT_CLOCKS) * PERIOD
    lines = [
        f"* lietherm whole converter, {speed} conversion{', with supply ripple' if ripple else ''}",
        f".include {setting('SIGNOFF_HEADER')}",
        f".include {setting('SIGNOFF_NETLIST')}",
        f".include {ROOT}/build/xschem/lietherm_analog.spice",
        "* At -40 C the start-up stopped on a timestep too small in the reference's npn with the default gmin.",
        "* With en low the npn13G2 diodes carry no current, and the operating point failed at the",
        "* crossings of corner and temperature; 1 Tohm from every node gives them a level.",
        "* About 60 nodes still sit between two off devices then, so the operating point comes from",
        "* gmin stepping; halving gmin a step in place of the default tenth made it converge in 44 of",
        "* 45 trial decks at full supply, but failed the dynamic stepping with vdda at 0 V, where the",
        "* default converged (design note on the converter operating point).",
        "* At 125 C the long steps spent twice the Newton iterations on nodes near 0 V, whose test",
        "* is vntol alone; 10 uV halved them and moved fine readings by 0.006 C at most (note on converter run time).",
        ".options klu gmin=3e-12 rshunt=1e12" + ("" if ramp else " gminfactor=2 vntol=1e-5"),
        "",
        "* supplies, vdda settled from the start or on the slowest ramp allowed",
        f"vsupply vdda_dc 0 pwl(0 0 {SLOW_RAMP} {vdd})" if ramp else f"vsupply vdda_dc 0 {vdd}",
    ]
    if ripple:
        half = 0.5 / RIPPLE_HZ
        lines += [
            "* square ripple through 10 ohm",
            f"vripple vdda_src vdda_dc pulse({-RIPPLE_VPP / 2} {RIPPLE_VPP / 2} 0 10n 10n {half - 10e-9} {2 * half})",
            "rsupply vdda_src vdda 10",
        ]
    else:
        lines += ["vripple vdda_src vdda_dc 0", "rsupply vdda_src vdda 10"]
    lines += [
        f"vlogic vddd_src 0 {vddd}",
        "rlogic vddd_src vddd 1",
        "",
        "* bench clock and controls; the logic leaves reset and raises en after the operating point",
        f"vclock clk_src 0 pulse(0 {vddd} {CLOCK_DELAY} 2n 2n {PERIOD / 2 - 2e-9} {PERIOD})",
        "rclock clk_src clk 50",
        f"ven en_src 0 pwl(0 0 {EN_TIME} 0 {EN_TIME + 2e-9} {vddd})",
        "ren en_src en 1k",
        "* rst_n falls after time 0, because d_cosim passes only changes and the logic needs the edge",
        f"vrst rst_src 0 pwl(0 {vddd} {RESET_TIME / 5} {vddd} {RESET_TIME / 5 + 2e-9} 0 {RESET_TIME} 0 {RESET_TIME + 2e-9} {vddd})",
        "rrst rst_src rst_n 1k",
        f"vstart start_src 0 pwl(0 0 {EN_TIME} 0 {EN_TIME + 2e-9} {vddd})",
        "rstart start_src start 1k",
        f"vspeed speed_src 0 {vddd if speed == 'fast' else 0}",
        "rspeed speed_src speed 1k",
        "",
        "* logic in Icarus",
        "* One threshold: an unknown band would give the logic two clock edges per edge.",
        f".model to_logic adc_bridge in_low={vddd / 2:.4f} in_high={vddd / 2:.4f} rise_delay=100p fall_delay=100p",
        f".model from_logic dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n input_load=1e-15",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{logic_image(product_wait=ramp)}\"]",
        "ainputs [clk rst_n en start speed ref_ok d win] [clk_d rst_n_d en_d start_d speed_d ref_ok_d d_d win_d] to_logic",
        "alogic [clk_d rst_n_d en_d start_d speed_d ref_ok_d d_d win_d] [" + " ".join(f"{n}_d" for n in LOGIC_OUTPUTS) + "] logic",
        "aoutputs [" + " ".join(f"{n}_d" for n in LOGIC_OUTPUTS) + "] [" + " ".join(f"{n}_q" for n in LOGIC_OUTPUTS) + "] from_logic",
        f"* Each logic output reaches its shifter through the output resistance of a sg13g2_buf_1 ({BUFFER_OHMS:.0f} ohm).",
    ]
    lines += [f"r{n}_out {n}_q {n}_l {BUFFER_OHMS:.0f}" for n in LOGIC_OUTPUTS if n != "done"]
    lines += [
        "",
        "* analog part of the macro",
        "* The analog clock comes from the logic, as clk_a and clk_an",
        "xdut vdda vddd 0 " + " ".join(f"{p}_l" for p in TOP_PINS) + " d win ref_ok lietherm_analog",
        "",
    ]
    waves = "v(xdut.vbe0) v(xdut.vbe1) i(vsupply) i(vlogic) v(vdda)"
    lines += control(f"{waves} v(done_q)", f"tran 100n {stop} 0 {MAX_STEP:g}", f"{folder}/wave_{tag}.txt {waves}",
                     None if stop_clock else f"stop when v(done_q) > {vddd / 2}", xtrtol=None if ramp else XTRTOL)
    return "\n".join(lines) + "\n"


def control(saved, tran, wrdata, stop=None, options=None, xtrtol=None):
    """One-thread transient that saves only the given vectors and writes them out."""
    # Write 15 digits, because at 8 two time points a few fs apart printed the same time
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", f"save {saved}"]
    lines += [f"set xtrtol={xtrtol}"] if xtrtol else []
    lines += [f"option {options}"] if options else []
    lines += [stop] if stop else []
    return lines + [tran, "rusage all", f"wrdata {wrdata}", "quit", ".endc", ".end"]


def logic_deck(folder, pairs):
    """Logic-only run of the synthesized netlist, fed the decision pairs of a conversion."""
    vddd = float(setting("SIGNOFF_VDDD"))
    kit = Path(setting("PDK_ROOT")) / "ihp-sg13g2"
    netlist = ROOT / "build" / "logic" / "lietherm_logic.spice"
    if not netlist.is_file():
        raise RuntimeError(f"{netlist} is missing: run make first")
    ports = re.search(r"^\.subckt lietherm_logic (.*)$", netlist.read_text(), re.M).group(1).split()
    drives = {"clk": "clk", "rst_n": "rst_n", "en": "vddd", "start": "vddd", "speed": "vddd", "ref_ok": "vddd",
              "d": "d", "win": "win", "vddd": "vddd", "vss": "0"}
    # Run half a clock past the averaging window, so that rounding cannot put its end beyond the data
    stop = CLOCK_DELAY + (LOGIC_CLOCKS + 0.5) * PERIOD
    lines = [
        "* lietherm logic alone, synthesized netlist, fast conversion",
        f".include {setting('SIGNOFF_HEADER')}",
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include {netlist}",
        "* KLU: the default solver took twenty times longer on these ten thousand transistors.",
        "* The supply has no series resistor, since with one the run stopped on a timestep too small at vddd.",
        ".options klu reltol=1e-3",
        f"vlogic vddd 0 {vddd}",
        f"vclock clk_src 0 pulse(0 {vddd} {CLOCK_DELAY} 2n 2n {PERIOD / 2 - 2e-9} {PERIOD})",
        "rclock clk_src clk 50",
        f"vrst rst_src 0 pwl(0 0 2u 0 2.02u {vddd})",
        "rrst rst_src rst_n 1k",
        "* the analog window, open from 20 ns after each rising edge to 3 ns after the falling one",
        f"vwin win_src 0 pulse(0 {vddd} {CLOCK_DELAY + 20e-9} 1n 1n {PERIOD / 2 - 19e-9} {PERIOD})",
        "rwin win_src win 1k",
    ]
    # Decisions 150 ns after each edge: the newer of a pair after the rising edge, the older of
    # the next pair after the falling edge
    points = ["0 0"]
    level = 0.0
    for clock, pair in enumerate(pairs):
        rising = CLOCK_DELAY + (LOGIC_FIRST_CLOCK + clock) * PERIOD + 150e-9
        following = pairs[clock + 1][1] if clock + 1 < len(pairs) else pair[1]
        for edge, bit in ((rising, pair[0]), (rising + PERIOD / 2, following)):
            new = vddd if bit == "1" else 0.0
            if edge < stop and new != level:
                points += [f"{edge:.9g} {level}", f"{edge + 2e-9:.9g} {new}"]
                level = new
    lines += [f"vdecision d_src 0 pwl({' '.join(points)})", "rdecision d_src d 1k"]
    lines += [
        "xlogic " + " ".join(drives.get(port, f"open_{port}") for port in ports) + " lietherm_logic",
    ]
    # Trapezoidal integration: with gear the run stopped on a timestep too small at a clock edge in
    # CI's run and in a trial with a 50 ns largest step, where trap finished four decision patterns
    # of four; and under trap the trapezoid sum of i(vlogic) is the charge that the integration
    # moved, which under gear it is not (design note on the logic-only run's solver).
    lines += control("i(vlogic)", f"tran 100n {stop} 0 1u", f"{folder}/wave_logic.txt i(vlogic)",
                     options="method=trap")
    return "\n".join(lines) + "\n"


def logic_current(folder, pairs):
    path = folder / "converter_logic.sp"
    path.write_text(logic_deck(folder, pairs))
    print(f"converter: starting the logic-only run in {folder}", flush=True)
    with open(folder / "converter_logic.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                 env=dict(os.environ, PDK="ihp-sg13g2"))
    text = (folder / "converter_logic.log").read_text(errors="replace")
    if process.returncode != 0 or "simulation(s) aborted" in text:
        raise RuntimeError("the logic-only run failed:\n" + "\n".join(text.splitlines()[-20:]))
    time_, current = load_wave(folder, "logic")
    start = CLOCK_DELAY + (LOGIC_FIRST_CLOCK + 2) * PERIOD
    return average_current(time_, -current, start, CLOCK_DELAY + LOGIC_CLOCKS * PERIOD)


def start_run(speed, ripple, folder, tag, ramp=False, stop_clock=None):
    path = folder / f"converter_{tag}.sp"
    path.write_text(deck(speed, ripple, folder, tag, stop_clock=stop_clock, ramp=ramp))
    log = open(folder / f"converter_{tag}.log", "w")
    print(f"converter: starting {tag} ({speed}) in {folder}", flush=True)
    return subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                            env=dict(os.environ, PDK="ihp-sg13g2"))


def finish_run(process, folder, tag, need_done=True):
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    status = process.returncode
    log = (folder / f"converter_{tag}.log").read_text(errors="replace")
    if status != 0 or re.search(r"^\s*(Error|ERROR)\b", log, re.M) or "simulation(s) aborted" in log:
        tail = "\n".join(log.splitlines()[-20:])
        raise RuntimeError(f"ngspice run {tag} failed (exit {status}):\n{tail}")
    # Fail a run whose operating point was not found, since its latches start undefined
    if re.search(r"stepping failed|transient op", log, re.I):
        raise RuntimeError(f"run {tag}: the operating point with en low did not converge")
    done = re.findall(r"lietherm: done code=(\d+) time_ns=(\d+)", log)
    pairs = re.findall(r"lietherm: bits=([01]{2}) time_ns=\d+", log)
    starts = re.findall(r"lietherm: clock0 speed=(\d) time_ns=(\d+)", log)
    if not starts or (need_done and not done):
        raise RuntimeError(f"run {tag}: the logic reported no finished conversion")
    data = load_wave(folder, tag)
    return {
        "cost": run_cost(log, data[0][-1]),
        "code": int(done[0][0]) if done else None,
        "pairs": pairs,
        "clock0": int(starts[0][1]) * 1e-9 - PERIOD,
        "seconds": usage.ru_utime + usage.ru_stime,
        "time": data[0], "vbe0": data[1], "vbe1": data[2], "ivdda": -data[3], "ivddd": -data[4], "vdda": data[5],
    }


def load_wave(folder, tag):
    return distinct_times(np.loadtxt(folder / f"wave_{tag}.txt", skiprows=1, ndmin=2).T, tag)


def distinct_times(data, tag):
    """Keep the last of time points that the written digits cannot tell apart."""
    step = np.diff(data[0])
    if np.any(step < 0):
        raise RuntimeError(f"run {tag}: the saved time falls back")
    repeated = int(np.sum(step == 0))
    if repeated:
        print(f"converter: run {tag} wrote {repeated} time points that repeat the one before; keeping the last of each",
              flush=True)
    return data[:, np.append(step > 0, True)]


def run_cost(log, stop):
    """Accepted and rejected time points and Newton iterations a clock, from rusage."""
    counts = {}
    for key, pattern in (("accepted", "Accepted timepoints"), ("rejected", "Rejected timepoints"),
                         ("iterations", "Transient iterations"), ("seconds", "Transient analysis time")):
        found = re.findall(rf"^{pattern}\s*=\s*([0-9.eE+-]+)\s*$", log, re.M)
        if not found:
            raise RuntimeError(f"the run's log has no '{pattern}' line from rusage")
        counts[key] = float(found[-1])
    clocks = stop / PERIOD
    return {key: value / clocks for key, value in counts.items()}


def frontend_means(run, speed):
    """VBE0 and dVBE at the ends of the phases whose decisions enter the filter."""
    clock0 = run["clock0"]
    edges = clock0 + PERIOD * np.arange(2, CLOCKS[speed] + 0.5, 0.5)[1:]
    samples = edges - 20e-9
    if samples[-1] > run["time"][-1]:
        raise RuntimeError("the saved waveform ends before the conversion")
    vbe0 = np.interp(samples, run["time"], run["vbe0"])
    dvbe = vbe0 - np.interp(samples, run["time"], run["vbe1"])
    return float(np.mean(vbe0)), float(np.mean(dvbe))


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def supply_current(folder, began):
    """Average supply currents over ten conversion clocks, and the logic's from its own run."""
    # Stop once the averaged clocks have passed, since no code is needed here
    result = finish_run(start_run("fast", False, folder, "supply", stop_clock=SUPPLY_STOP_CLOCK), folder, "supply",
                        need_done=False)
    start, end = result["clock0"] + PERIOD, result["clock0"] + (1 + SUPPLY_CLOCKS) * PERIOD
    analog = average_current(result["time"], result["ivdda"], start, end)
    digital = average_current(result["time"], result["ivddd"], start, end)
    logic = logic_current(folder, result["pairs"])
    report("clock0_us", result["clock0"] * 1e6)
    report("vdda_ua", analog * 1e6)
    report("vddd_interface_ua", digital * 1e6)
    report("vddd_logic_ua", logic * 1e6)
    report("cpu_s", result["seconds"])
    for key, value in result["cost"].items():
        report(f"{key}_per_clock", value)
    report("wall_s", time.time() - began)
    report("total_ua", (analog + digital + logic) * 1e6)


def convert(mode):
    folder = Path(setting("SIGNOFF_DIR"))
    write_spiceinit(folder)
    constants = load_constants()
    temp = float(setting("SIGNOFF_TEMP"))
    speed = "fine" if mode in ("fine", "ripple") else "fast"
    ramp = mode == "ramp"
    began = time.time()

    # Refuse the fine conversions that only model_agreement reads
    # At the slow and fast corners a fine conversion serves no row but model_agreement, whose
    # model_gap_c needs the real-number model, which is not built. The run would cost half an hour
    # of CI and still give no figure, so it fails at once and the row stays on the pending list.
    if mode == "fine" and setting("SIGNOFF_CORNER") != "tt":
        raise RuntimeError(f"no fine conversion at corner {setting('SIGNOFF_CORNER')}: it serves only "
                           "model_agreement, and the real-number model is not built")

    if mode == "ripple":
        runs = {tag: start_run("fine", tag == "ripple", folder, tag) for tag in ("clean", "ripple")}
        results = {tag: finish_run(process, folder, tag) for tag, process in runs.items()}
        readings = {tag: reading_from_code(r["code"], "fine", constants) for tag, r in results.items()}
        for tag, r in results.items():
            report(f"code_{tag}", r["code"])
            report(f"reading_{tag}_c", readings[tag])
            report(f"cpu_{tag}_s", r["seconds"])
            for key, value in r["cost"].items():
                report(f"{key}_per_clock_{tag}", value)
        report("shift_c", readings["ripple"] - readings["clean"])
        return

    if mode == "supply":
        supply_current(folder, began)
        return

    result = finish_run(start_run(speed, False, folder, mode, ramp=ramp), folder, mode)
    reading = reading_from_code(result["code"], speed, constants)
    vbe0, dvbe = frontend_means(result, speed)
    reading_frontend = reading_from_vbe(vbe0, dvbe, constants)
    report("code", result["code"])
    report("z_code", result["code"] / {"fine": 106, "fast": 26}[speed] ** 3)
    report("z_frontend", z_from_vbe(vbe0, dvbe, constants.k))
    report("reading_c", reading)
    report("reading_frontend_c", reading_frontend)
    report("die_temp_c", temp)
    report("cpu_s", result["seconds"])
    for key, value in result["cost"].items():
        report(f"{key}_per_clock", value)
    if mode == "fine":
        report("error_c", reading - temp)
    elif mode == "fast":
        report("error_c", reading - reading_frontend)
    elif mode == "ramp":
        report("clock0_us", result["clock0"] * 1e6)
        report("vdda_at_clock0_v", float(np.interp(result["clock0"], result["time"], result["vdda"])))
        report("error_c", reading - reading_frontend)


def main():
    parser = argparse.ArgumentParser(description="lietherm whole-converter bench")
    parser.add_argument("mode", choices=["fine", "fast", "ripple", "supply", "ramp"])
    args = parser.parse_args()
    try:
        convert(args.mode)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
