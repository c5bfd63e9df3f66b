"""Records that CI does not make: benches run through `signoff sim` at corners
of their own, written to a table in doc/."""

import argparse
import datetime
import math
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spice  # noqa: E402

BUILD = ROOT / "build" / "records"


class RecordError(RuntimeError):
    pass


# RUNS
def run_folder(config, bench, corner):
    """Where `signoff sim` leaves one bench's run at one corner for run_bench."""
    return (ROOT / "build" / "signoff" / f"{config.stem}_{corner}_{bench}.sim.{bench}"
            / "spec" / bench / corner)


def run_bench(config, bench, corner, lock=threading.Lock()):
    """One bench at one corner in a folder of its own. Returns its figures,
    its CPU minutes and, where it failed, the reason."""
    stem = f"{config.stem}_{corner}_{bench}"
    BUILD.mkdir(parents=True, exist_ok=True)
    copy = BUILD / f"{stem}.toml"
    copy.write_text(config.read_text())
    log = BUILD / f"{stem}.log"
    with log.open("w") as handle:
        process = subprocess.Popen(["signoff", "sim", str(copy), bench, "--corner", corner, "--samples", "0"],
                                   cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    folder = run_folder(config, bench, corner)
    # a command bench's figures are what it printed itself; a deck's are in
    # its run and its post script
    names = ["command.log"] if (folder / "command.log").is_file() else ["run.log", "post.log"]
    figures = {}
    for name in names:
        if (folder / name).is_file():
            figures.update(spice.parse_values((folder / name).read_text()))
    lines = [line for line in log.read_text().splitlines() if line.strip()]
    failure = None
    if process.returncode != 0:
        failure = lines[-1] if lines else f"signoff sim exited with {process.returncode}"
    elif not figures:
        failure = f"no figures in {folder}"
    rows = [line for line in lines if line.startswith("row ")]
    return figures, minutes, failure, rows


def run_all(config, jobs, parallel):
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = {job: pool.submit(run_bench, config, *job) for job in jobs}
        return {job: future.result() for job, future in futures.items()}


# CONVERGENCE
# figure, kind of limit, limit; a relative limit compares with the CI
# setting's own value, a 'share' limit with the named reference figure
CONVERGENCE = [
    ("residual", "trim_code", "absolute", 1),
    ("residual", "trim_response_code0_mv", "relative", 0.02),
    ("residual", "trim_response_code63_mv", "relative", 0.02),
    ("residual", "response_disabled_mv", "relative", 0.02),
    ("residual", "response_code_mv", ("share", "response_disabled_mv"), 0.02),
    ("residual", "residual_db", None, None),
    ("gain", "gain_db", "absolute", 0.2),
    ("blocker", "gain_drop_above_db", "absolute", 0.2),
    ("blocker", "gain_drop_below_db", "absolute", 0.2),
    ("blocker", "gain_drop_db", "absolute", 0.2),
]


# A response at the trimmed code is compared at one code. Where the two
# settings' trims round to neighbouring codes, the CI setting's response is
# moved along its own trim line to the other's code.
AT_CODE = {"response_code_mv": ("trim_code", "trim_response_code0_mv", "trim_response_code63_mv")}


def at_same_code(name, coarse, fine):
    """The CI setting's figure, at the reference run's code where it is a
    response at the code, and a note when it was moved."""
    if name not in AT_CODE:
        return coarse[name], ""
    code, low, high = AT_CODE[name]
    if coarse[code] == fine[code]:
        return coarse[name], ""
    moved = measure.response_moved(coarse[name], int(coarse[code]), int(fine[code]), coarse[low], coarse[high])
    return moved, f" (read at code {coarse[code]:.0f}, {coarse[name]:.5g}, moved to code {fine[code]:.0f})"


def compare(reference, tight, kind, limit, figures):
    """Difference of two figures and whether it lies within its limit."""
    if not (math.isfinite(reference) and math.isfinite(tight)):
        raise RecordError("a figure is not finite")
    difference = tight - reference
    if kind is None:
        return difference, None
    if kind == "absolute":
        return difference, abs(difference) <= limit
    if kind == "relative":
        if reference == 0:
            raise RecordError("relative limit on a zero figure")
        return difference, abs(difference) <= limit * abs(reference)
    if isinstance(kind, tuple) and kind[0] == "share":
        scale = figures[kind[1]]
        if scale == 0:
            raise RecordError(f"{kind[1]} is zero")
        return difference, abs(difference) <= limit * abs(scale)
    raise RecordError(f"unknown limit {kind}")


def limit_text(kind, limit):
    if kind is None:
        return "printed"
    if kind == "absolute":
        return f"{limit:g}"
    if kind == "relative":
        return f"{100 * limit:g} %"
    return f"{100 * limit:g} % of {kind[1]}"


def convergence(parallel):
    config = ROOT / "records" / "convergence.toml"
    corners = ("tt", "tt_tight")
    benches = sorted({bench for bench, *_ in CONVERGENCE})
    results = run_all(config, [(bench, corner) for bench in benches for corner in corners], parallel)
    lines = ["| Bench | Figure | CI setting | reltol 1e-4 | Difference | Limit | Agrees |",
             "|---|---|---|---|---|---|---|"]
    agree = True
    for bench, name, kind, limit in CONVERGENCE:
        (coarse, _, coarse_failure, _), (fine, _, fine_failure, _) = (results[(bench, corner)]
                                                                     for corner in corners)
        if coarse_failure or fine_failure or name not in coarse or name not in fine:
            lines.append(f"| {bench} | {name} | {coarse.get(name, 'failed')} | {fine.get(name, 'failed')} "
                         f"| | {limit_text(kind, limit)} | no: {coarse_failure or fine_failure or 'missing'} |")
            agree = False
            continue
        value, note = at_same_code(name, coarse, fine)
        difference, within = compare(value, fine[name], kind, limit, coarse)
        verdict = "" if within is None else ("yes" if within else "no")
        agree &= within is not False
        lines.append(f"| {bench} | {name} | {value:.5g}{note} | {fine[name]:.5g} | {difference:+.3g} "
                     f"| {limit_text(kind, limit)} | {verdict} |")
    minutes = {job: result[1] for job, result in results.items()}
    return lines, agree, minutes


# CROSSED CORNERS
def crossed(parallel):
    config = ROOT / "records" / "crossed.toml"
    corners, benches = read_crossed(config)
    results = run_all(config, [(bench, corner) for bench in benches for corner in corners], parallel)
    lines = []
    for bench in benches:
        names = sorted({name for corner in corners for name in results[(bench, corner)][0]})
        lines += [f"### {bench}", "", "| Figure | " + " | ".join(corners) + " |",
                  "|---|" + "---|" * len(corners)]
        for name in names:
            cells = [results[(bench, corner)][0].get(name) for corner in corners]
            lines.append(f"| {name} | " + " | ".join("" if value is None else f"{value:.5g}"
                                                  for value in cells) + " |")
        lines.append("")
        for corner in corners:
            _, _, failure, rows = results[(bench, corner)]
            lines += [f"- {corner}: failed, {failure}"] if failure else []
            lines += [f"- {corner}: {row}" for row in rows]
        lines.append("")
    minutes = {job: result[1] for job, result in results.items()}
    missed = any(" missed " in row for result in results.values() for row in result[3])
    return lines, not missed and not any(result[2] for result in results.values()), minutes


# LOOP STEPS WITH THE LO RUNNING
LOOP_STEP_CORNERS = ("tt", "ff_hot")
LOOPS = (("main_i", "main TIA"), ("aux_i", "auxiliary TIA"), ("summer_i", "summer"))


def loop_steps(parallel):
    config = ROOT / "records" / "loop_steps.toml"
    results = run_all(config, [("loop_steps", corner) for corner in LOOP_STEP_CORNERS], parallel)
    lines = ["| Loop | Corner | Largest overshoot (%) | Sign changes outside 1 % |", "|---|---|---|---|"]
    passed = True
    for column, title in LOOPS:
        for corner in LOOP_STEP_CORNERS:
            figures, _, failure, _ = results[("loop_steps", corner)]
            if failure:
                lines.append(f"| {title} | {corner} | failed: {failure} | |")
                passed = False
                continue
            overshoot = figures[f"{column}_overshoot_pct"]
            crossings = figures[f"{column}_crossings"]
            lines.append(f"| {title} | {corner} | {overshoot:.2f} | {crossings:.0f} |")
    if passed:
        plot_loop_steps(config)
        lines += ["", "![Steps with the LO running](loop_steps.png)"]
    minutes = {job: result[1] for job, result in results.items()}
    return lines, passed, minutes


def plot_loop_steps(config):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(len(LOOPS), 1, figsize=(7, 6), sharex=True)
    for corner in LOOP_STEP_CORNERS:
        folder = run_folder(config, "loop_steps", corner)
        columns = spice.read_columns(folder / "loop_steps.txt", [column for column, _ in LOOPS])
        for axis, (column, title) in zip(axes, LOOPS):
            axis.plot(1e9 * columns["time"], 1e3 * columns[column], linewidth=0.5, label=corner)
            axis.set_ylabel(f"{title} (mV)")
    axes[0].legend(loc="upper right")
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("Test-current and code steps with the LO running (schematic)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "loop_steps.png", dpi=80)


def read_crossed(config):
    import tomllib

    data = tomllib.loads(config.read_text())
    corners = [corner["name"] for corner in data.get("corner", [])]
    benches = [bench["name"] for bench in data.get("bench", [])]
    if not corners or not benches:
        raise RecordError(f"{config}: no corners or no benches")
    return corners, benches


# REPORT
RESULTS = {
    "convergence": {True: "every figure agrees", False: "not every figure agrees or ran"},
    "loop_steps": {True: "both corners ran", False: "a corner failed"},
    "crossed": {True: "every bench ran and no row was missed",
                False: "a bench failed or a row was missed (listed above)"},
}
TITLES = {
    "convergence": ("Convergence record", convergence,
                    "Key figures at tt at the CI setting (gear integration at reltol 1e-3, KLU, "
                    "a 100 ps step limit and 25 ps in the blocker bench) and at reltol 1e-4 with "
                    "trapezoidal integration and the same step limits, on the schematic."),
    "loop_steps": ("Loop steps with the LO running", loop_steps,
                   "Each TIA's and the summer's differential I output through test-current "
                   "flips and a code step across the range, with the LO running, on the schematic. "
                   "Overshoot and sign changes are read after a running average over one LO period."),
    "crossed": ("Crossed corners", crossed,
                "Each block's shortest bench once at the crossings of the specification's ranges, "
                "on the schematic."),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=sorted(TITLES))
    parser.add_argument("--parallel", type=int, default=2)
    arguments = parser.parse_args()
    title, make, about = TITLES[arguments.record]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    lines, passed, minutes = make(arguments.parallel)
    total = sum(minutes.values())
    text = [f"# {title}", "",
            f"Generated by `make {arguments.record}` (records/record.py) on "
            f"{datetime.date.today().isoformat()} at commit {commit}. {about}", "",
            *lines, "",
            f"CPU minutes: {total:.0f} in all; " + ", ".join(
                f"{bench} at {corner} {value:.1f}" for (bench, corner), value in sorted(minutes.items())) + ".",
            "", f"Result: {RESULTS[arguments.record][passed]}.", ""]
    target = ROOT / "doc" / f"{arguments.record}.md"
    target.write_text("\n".join(text))
    print("\n".join(text))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
