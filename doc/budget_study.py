#!/usr/bin/env python3
"""Solver and step study of the budget note.

Takes the decks that `signoff sim --out DIR` wrote (DIR/spec/BENCH/CORNER),
runs each as written and with the KLU solver, step limits and operating
point options, and writes the figures, their differences and the CPU time
of each run to a CSV file. STUDY_VARIANTS (names with commas) keeps some of
the settings beside the reference, and STUDY_CORES sets the parallel runs.
Run outside CI, for example:

    signoff sim signoff/sram16x4.toml timing timing_compare --corner ss_cold,ff_hot --samples 0 --out build/budget/sram16x4
    python3 doc/budget_study.py build/budget/sram16x4 build/budget/sram16x4.csv
"""

import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STEPS_PS = [1, 2, 5, 10, 20]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# figures that are the difference of two blocks' times
COMPARE = {"sae_pushout_ps", "sae_penalty_ps", "done_pushout_ps"}


def tolerance(name, value):
    """Largest change the budget rule admits for a figure, in its own unit."""
    if name in COMPARE:
        return 0.5
    if name.endswith("_ps") or name.endswith("_mv"):
        return 1.0
    if name.endswith("_ns"):
        return 0.001
    if name.endswith("_ua"):
        return 0.01 * abs(value)
    if name.endswith("_ok"):
        return 0.0
    # the measures that ngspice prints in seconds or volts
    return 1e-12 if abs(value) < 1e-6 else 1e-3


def variants(deck):
    """(name, deck text) for every setting tried on one deck."""
    tran = re.compile(r"^(\s*tran\s+\S+\s+\S+)\s*$", re.M)
    has_tran = bool(tran.search(deck))
    with_option = lambda text, option: re.sub(
        r"^\.option seed=(\S+).*$", lambda m: f".option seed={m.group(1)} {option}", text, count=1, flags=re.M
    )
    out = [("reference", deck), ("klu", with_option(deck, "klu"))]
    if has_tran:
        for step in STEPS_PS:
            limited = tran.sub(lambda m: f"{m.group(1)} 0 {step}p", deck)
            out.append((f"klu_{step}p", with_option(limited, "klu")))
            out.append((f"klu_{step}p_noopiter", with_option(limited, "klu noopiter")))
            out.append((f"klu_{step}p_rshunt", with_option(limited, "klu rshunt=1e12")))
    else:
        out.append(("klu_noopiter", with_option(deck, "klu noopiter")))
        out.append(("klu_rshunt", with_option(deck, "klu rshunt=1e12")))
    wanted = os.environ.get("STUDY_VARIANTS")
    if wanted:
        out = [(name, text) for name, text in out if name == "reference" or name in wanted.split(",")]
    return out


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def run(job):
    source, work, deck, post = job
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    shutil.copy(source / "cells.spice", work)
    shutil.copy(source.parents[2] / "spice" / ".spiceinit", work)
    (work / "run.sp").write_text(deck)
    with open(work / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    text = (work / "run.log").read_text(errors="replace")
    if post:
        environment = dict(os.environ, SIGNOFF_DIR=str(work))
        result = subprocess.run(["bash", "-c", post], capture_output=True, text=True, env=environment)
        text += result.stdout
    return status, cpu, figures(text)


def main():
    if sys.argv[1:] == ["--self-test"]:
        sys.exit(0 if self_test() else 1)
    if len(sys.argv) != 3:
        sys.exit("usage: budget_study.py SIM_OUT_DIR OUT.csv")
    root, out = Path(sys.argv[1]).resolve(), Path(sys.argv[2])
    jobs, keys = [], []
    for folder in sorted((root / "spec").glob("*/*")):
        if not (folder / "run.sp").is_file():
            continue
        bench, corner = folder.parent.name, folder.name
        # the post command reads the run's files through $SIGNOFF_DIR
        command = folder / "post.log.cmd"
        post = command.read_text().strip() if command.is_file() else ""
        for name, deck in variants((folder / "run.sp").read_text()):
            jobs.append((folder, root / "study" / bench / corner / name, deck, post))
            keys.append((bench, corner, name))
    cores = int(os.environ.get("STUDY_CORES", "6"))
    with ThreadPoolExecutor(cores) as pool:
        results = list(pool.map(run, jobs))
    reference = {(b, c): r for (b, c, n), r in zip(keys, results) if n == "reference"}
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "variant", "cpu_s", "figure", "reference", "value", "difference", "within"])
        for (bench, corner, name), (status, cpu, found) in zip(keys, results):
            for row in judge(reference[(bench, corner)][2], found if status == 0 else {}):
                writer.writerow([bench, corner, name, f"{cpu:.2f}", *row])


def judge(base, found):
    """One row for each figure of the reference: figure, reference, value,
    difference and whether the rule admits it. A run with no figures is one
    failed row."""
    if not found:
        return [["run failed", "", "", "", "no"]]
    rows = []
    for figure, value in base.items():
        if figure not in found:
            rows.append([figure, value, "missing", "", "no"])
            continue
        difference = found[figure] - value
        within = abs(difference) <= tolerance(figure, value)
        rows.append([figure, value, found[figure], f"{difference:.6g}", "yes" if within else "no"])
    return rows


def self_test():
    """Cases at and just past each bound, a missing figure, a garbled line
    and a failed run."""
    cases = [
        ("sae_ps", 800.0, 801.0, True),
        ("sae_ps", 800.0, 801.01, False),
        ("sae_ps", 800.0, 798.99, False),
        ("rbl_peak_mv", 90.0, 91.0, True),
        ("rbl_peak_mv", 90.0, 91.01, False),
        ("sae_pushout_ps", 63.0, 63.5, True),
        ("sae_pushout_ps", 63.0, 63.51, False),
        ("sae_penalty_ps", 7.0, 6.49, False),
        ("sae_delay_ns", 0.9, 0.9009, True),
        ("sae_delay_ns", 0.9, 0.90101, False),
        ("iread_ua", 100.0, 101.0, True),
        ("iread_ua", 100.0, 101.01, False),
        ("write_ok", 1.0, 1.0, True),
        ("write_ok", 1.0, 0.0, False),
        ("sae_rise", 1.0e-9, 1.0e-9 + 0.99e-12, True),
        ("sae_rise", 1.0e-9, 1.0e-9 + 1.01e-12, False),
        ("rbl_peak", 1.17, 1.1709, True),
        ("rbl_peak", 1.17, 1.1711, False),
    ]
    failures = []
    for figure, reference, value, expected in cases:
        within = judge({figure: reference}, {figure: value})[0][-1] == "yes"
        if within != expected:
            failures.append(f"{figure} {reference} -> {value}: {within}")
    if judge({"sae_ps": 800.0}, {"done_ps": 600.0})[0][2:] != ["missing", "", "no"]:
        failures.append("a missing figure was admitted")
    garbled = figures("sae_ps = 8.0e+02\nsae_plain_ps = nan(0x7)\ndone_ps = 6.0e02 ps\n")
    if garbled != {"sae_ps": 800.0}:
        failures.append(f"garbled lines read as {garbled}")
    if judge({"sae_ps": 800.0}, {})[0][-1] != "no":
        failures.append("a run with no figures was admitted")
    for line in failures:
        print("self-test:", line)
    print(f"budget_study self-test: {len(failures)} failed")
    return not failures


if __name__ == "__main__":
    main()
