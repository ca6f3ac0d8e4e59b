#!/usr/bin/env python3
"""Where a converter run spends its time points"""

import argparse
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import converter  # noqa: E402

WINDOWS = [(0.0, 30e-9, "0 to 30 ns"), (30e-9, 100e-9, "30 to 100 ns"), (100e-9, 300e-9, "100 to 300 ns"),
           (300e-9, converter.PERIOD / 2, "the rest")]
QUIET_VOLTS = 10e-6


def profile_deck(folder, first_clock, clocks):
    """The fast deck, every node saved over a few conversion clocks after the first."""
    text = converter.deck("fast", False, folder, "profile", stop_clock=first_clock + clocks)
    start = first_clock * converter.PERIOD + converter.CLOCK_DELAY
    text = re.sub(r"^save .*$", "save all", text, flags=re.M)
    text = re.sub(r"^tran 100n (\S+) 0 (\S+)$", lambda m: f"tran 100n {m.group(1)} {start:.9g} {m.group(2)}", text,
                  flags=re.M)
    text = re.sub(r"^wrdata (\S+) .*$", lambda m: f"wrdata {m.group(1)} all", text, flags=re.M)
    return text, start


def fold(time, data, names, start):
    """Count the accepted points of each window of the half clock, and the node that moved most at each."""
    voltages = [i for i, name in enumerate(names) if i > 0 and not name.startswith("i(") and "#branch" not in name]
    phase = np.mod(time - converter.CLOCK_DELAY, converter.PERIOD / 2)
    halves = (time[-1] - start) / (converter.PERIOD / 2)
    counts, movers, quiet = Counter(), {label: Counter() for *_, label in WINDOWS}, Counter()
    for k in range(1, len(time)):
        label = next(label for low, high, label in WINDOWS if low <= phase[k] < high)
        step = np.abs(data[k, voltages] - data[k - 1, voltages])
        counts[label] += 1
        if step.max() < QUIET_VOLTS:
            quiet[label] += 1
        else:
            movers[label][names[voltages[int(step.argmax())]]] += 1
    return halves, counts, movers, quiet


def main():
    parser = argparse.ArgumentParser(description="fold a converter run's time points by the phase of the clock")
    parser.add_argument("--first-clock", type=int, default=20)
    parser.add_argument("--clocks", type=int, default=2)
    args = parser.parse_args()
    folder = Path(converter.setting("SIGNOFF_DIR"))
    converter.write_spiceinit(folder)
    text, start = profile_deck(folder, args.first_clock, args.clocks)
    path = folder / "converter_profile.sp"
    path.write_text(text)
    print(f"point_windows: running {path}", flush=True)
    log = folder / "converter_profile.log"
    with open(log, "w") as output:
        subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT, check=True)
    log_text = log.read_text(errors="replace")
    if "simulation(s) aborted" in log_text:
        print("point_windows: the run stopped", file=sys.stderr)
        return 1
    wave = folder / "wave_profile.txt"
    names = wave.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(wave, skiprows=1, ndmin=2)
    halves, counts, movers, quiet = fold(data[:, 0], data, names, start)
    cost = converter.run_cost(log_text, data[-1, 0])
    print(f"half clocks = {halves:g}")
    for *_, label in WINDOWS:
        top = ", ".join(f"{name} {count}" for name, count in movers[label].most_common(4))
        print(f"{label}: {counts[label] / halves:.1f} points a half clock, {quiet[label] / halves:.1f} with no node "
              f"moving {QUIET_VOLTS * 1e6:g} uV; most moved: {top}")
    print(f"iterations_per_point = {cost['iterations'] / cost['accepted']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
