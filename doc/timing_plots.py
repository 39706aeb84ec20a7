#!/usr/bin/env python3
"""Plots the read waveforms of the sram16x4 timing blocks at ff_hot and ss_cold."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

INSTANCE = "sram16x4"
CONFIG = Path("signoff") / f"{INSTANCE}.toml"
BENCH = "timing_compare"
CORNERS = ["ff_hot", "ss_cold"]
WAVES = "timing_waves.txt"
SIGNALS = ["clk", "rbl", "x", "done", "sae", "rblp", "donep", "saep"]

# signoff sim works in this folder, and each run empties it
RUN_FOLDER = Path(f"build/signoff/{INSTANCE}.sim.{BENCH}/spec") / BENCH


class PlotError(Exception):
    pass


def limits_corners():
    includes = tomllib.loads(CONFIG.read_text()).get("include", [])
    corners = {}
    for include in [includes] if isinstance(includes, str) else includes:
        for corner in tomllib.loads(Path(include).read_text()).get("corner", []):
            corners[corner["name"]] = corner
    return corners


def simulate(config, corner):
    command = ["signoff", "sim", str(config), BENCH, "--corner", corner]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"cannot run signoff: {error}")
    if result.returncode != 0:
        lines = (result.stdout + result.stderr).strip().splitlines()
        last = lines[-1] if lines else "no output"
        raise PlotError(f"signoff sim failed at {corner} (exit {result.returncode}): {last}")
    figures = dict(re.findall(r"(\w+)=(-?[0-9.eE+-]+)", result.stdout))
    return figures


def read_waves(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    waves = {name: ([], []) for name in SIGNALS}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(SIGNALS):
            raise PlotError(f"{path} line {number} has {len(fields)} columns, {2 * len(SIGNALS)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path} line {number} holds a field that is not a number")
        for index, name in enumerate(SIGNALS):
            waves[name][0].append(values[2 * index])
            waves[name][1].append(values[2 * index + 1])
    if not waves["clk"][0]:
        raise PlotError(f"{path} holds no samples")
    return waves


def crossing(wave, level, rising, after=0.0):
    times, values = wave
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            fraction = (level - before) / (now - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    return None


def required(wave, level, rising, after, what, corner):
    time = crossing(wave, level, rising, after)
    if time is None:
        raise PlotError(f"{what} never crosses {level:.3f} V at {corner}")
    return time


def plot(waves, corner, vdd, temperature, output):
    half, low = vdd / 2, vdd / 10
    clock_rise = required(waves["clk"], half, True, 0.0, "CLK", corner)
    done = required(waves["done"], half, True, clock_rise, "DONE", corner)
    done_plain = required(waves["donep"], half, True, clock_rise, "DONE of the plain block", corner)

    # end the window a little after the later of X falling and DONE settling
    events = [done, done_plain]
    events.append(crossing(waves["done"], 0.9 * vdd, True, clock_rise) or done)
    events.append(crossing(waves["donep"], 0.9 * vdd, True, clock_rise) or done_plain)
    events.append(crossing(waves["x"], low, False, clock_rise) or done)
    last = max(events)
    end = (last + 0.15 * (last - clock_rise)) * 1e9

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    traces = [
        ("rbl", "RBL", "tab:blue", "-"),
        ("x", "X", "tab:green", "-"),
        ("done", "DONE", "tab:red", "-"),
        ("rblp", "RBL, plain", "tab:blue", "--"),
        ("donep", "DONE, plain", "tab:red", "--"),
    ]
    for name, label, colour, style in traces:
        times, values = waves[name]
        axes.plot([time * 1e9 for time in times], values, color=colour, linestyle=style, linewidth=1.4, label=label)

    for level, text in [(half, "VDD/2"), (low, "10% VDD")]:
        axes.axhline(level, color="grey", linestyle=(0, (4, 3)), linewidth=0.6)
        axes.text(end, level, f" {text}", color="grey", fontsize=8, va="center", ha="left")
    axes.axvline(clock_rise * 1e9, color="black", linestyle=":", linewidth=0.8)
    axes.text(clock_rise * 1e9, 0.98, " CLK rise", fontsize=8, va="top", ha="left", transform=axes.get_xaxis_transform())

    # RBL rises above VDD before it falls, so the range follows the traces
    shown = [value for name, *_ in traces for time, value in zip(*waves[name]) if time * 1e9 <= end]
    top, bottom = max(shown + [vdd]), min(shown + [0.0])
    axes.set_xlim(0.1, end)
    axes.set_ylim(bottom - 0.05 * vdd, top + 0.12 * vdd)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"{INSTANCE} timing blocks, {corner} ({vdd:g} V, {temperature:g} °C)")
    axes.legend(loc="center left", fontsize=8, framealpha=0.9)
    axes.grid(True, linewidth=0.3, alpha=0.5)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)
    return done, done_plain


def main():
    os.chdir(Path(__file__).resolve().parent.parent)
    corners = limits_corners()
    for corner in CORNERS:
        if corner not in corners:
            raise PlotError(f"corner {corner} is not in the limits that {CONFIG} includes")
        figures = simulate(CONFIG, corner)
        waves = read_waves(RUN_FOLDER / corner / WAVES)
        output = Path("doc") / f"timing_{corner}.png"
        done, done_plain = plot(waves, corner, corners[corner]["vdd"], corners[corner]["temp"], output)
        pushout = (done - done_plain) * 1e12
        bench = figures.get("pushout_ps")
        printed = f", bench prints {float(bench):.1f} ps" if bench else ""
        print(f"{corner}: push-out {pushout:.1f} ps (DONE {done * 1e12:.1f} ps, plain {done_plain * 1e12:.1f} ps{printed}), {output}")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError) as error:
        sys.exit(f"timing_plots: {error}")
