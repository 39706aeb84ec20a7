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
        command = post.replace(str(source), str(work))
        result = subprocess.run(["bash", "-c", command], capture_output=True, text=True)
        text += result.stdout
    return status, cpu, figures(text)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: budget_study.py SIM_OUT_DIR OUT.csv")
    root, out = Path(sys.argv[1]).resolve(), Path(sys.argv[2])
    jobs, keys = [], []
    for folder in sorted((root / "spec").glob("*/*")):
        if not (folder / "run.sp").is_file():
            continue
        bench, corner = folder.parent.name, folder.name
        post = ""
        if (folder / "post.log.cmd").is_file():
            post = (folder / "post.log.cmd").read_text().strip()
            post = post.replace("$SIGNOFF_DIR", str(folder))
            post = f"export SIGNOFF_DIR={folder}; {post}"
        for name, deck in variants((folder / "run.sp").read_text()):
            work = root / "study" / bench / corner / name
            if post:
                job_post = post.replace(f"SIGNOFF_DIR={folder}", f"SIGNOFF_DIR={work}")
            else:
                job_post = ""
            jobs.append((folder, work, deck, job_post))
            keys.append((bench, corner, name))
    cores = int(os.environ.get("STUDY_CORES", "6"))
    with ThreadPoolExecutor(cores) as pool:
        results = list(pool.map(run, jobs))
    reference = {(b, c): r for (b, c, n), r in zip(keys, results) if n == "reference"}
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "variant", "cpu_s", "figure", "reference", "value", "difference", "within"])
        for (bench, corner, name), (status, cpu, found) in zip(keys, results):
            base = reference[(bench, corner)][2]
            if status != 0 or not found:
                writer.writerow([bench, corner, name, f"{cpu:.2f}", "run failed", "", "", "", "no"])
                continue
            for figure, value in base.items():
                if figure not in found:
                    writer.writerow([bench, corner, name, f"{cpu:.2f}", figure, value, "missing", "", "no"])
                    continue
                difference = found[figure] - value
                within = abs(difference) <= tolerance(figure, value)
                writer.writerow(
                    [bench, corner, name, f"{cpu:.2f}", figure, value, found[figure], f"{difference:.6g}",
                     "yes" if within else "no"]
                )


if __name__ == "__main__":
    main()
