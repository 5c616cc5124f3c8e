"""Mismatch rows with many samples"""
import argparse
import datetime
import shutil
import subprocess
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rufmatch import mc, pages, records  # noqa: E402

CONFIG = "signoff/channel.toml"
LAST = ROOT / "build" / "signoff" / "channel"
TABLE = ROOT / "doc" / "generated" / "mc.rst"
FIGURES = ROOT / "doc" / "figures"
HISTOGRAMS = {"gain_sigma": "mc_gain.png", "zero_shift": "mc_zero_shift.png"}

# Say how far a signoff run has come at this interval
PROGRESS_S = 60


def say(text):
    print(f"mc: {text}", flush=True)


def simulate(row, samples, where, values, jobs=None):
    """Run the row's bench at its corners with fresh records, and keep signoff's values.csv."""
    records.clear(row.bench, where)
    kept = values / f"{row.bench}.csv"
    kept.unlink(missing_ok=True)
    out = where / "sim" / row.bench
    command = ["signoff", "sim", CONFIG, row.bench, "--corner", ",".join(row.corners), "--samples", str(samples),
               *(["-j", str(jobs)] if jobs else []), "--out", str(out.relative_to(ROOT) if out.is_relative_to(ROOT) else out)]
    wanted = len(row.corners) * samples
    say(f"{' '.join(command)} ({wanted} samples)")

    # report the records filed while signoff runs
    start = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT)
    while True:
        try:
            code = process.wait(PROGRESS_S)
            break
        except subprocess.TimeoutExpired:
            filed = len([path for path in (where / row.bench).glob("*.json") if "seednone" not in path.name])
            say(f"{row.bench}: {filed} of {wanted} samples filed after {time.monotonic() - start:.0f} s")
    say(f"{row.bench}: signoff sim exited {code} after {time.monotonic() - start:.0f} s")

    # keep the values, which the next run of signoff empties
    source = out / "spec" / "values.csv"
    if source.is_file():
        values.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, kept)
    else:
        say(f"{row.bench}: signoff wrote no {source}")
    return code


def analyse(rows, corners, samples, where, values):
    """Analyses by row and corner, the values of every solved sample, and every failure."""
    analyses, solved, failures = {}, {}, []
    for row in rows:
        for corner in row.corners:
            if corner not in corners:
                failures.append((row.name, corner, None, "has no corner entry", "the limits define no such corner"))
                continue
            found, problems = mc.load_samples(row.bench, row.figure, corners[corner], samples, where)
            solved[row.name, corner] = found
            failures += [(row.name, *problem) for problem in problems]
            if problems:
                say(f"{row.name} at {corner}: {len(problems)} of {samples} samples give no value")
                continue

            # compute the own figures, then hold them to signoff's
            analysis = mc.analyse(row, corner, found)
            analyses[row.name, corner] = analysis
            try:
                mc.compare(row, corner, analysis.statistic,
                           mc.signoff_values(values / f"{row.bench}.csv", row, corner, samples))
            except mc.MonteCarloError as error:
                failures.append((row.name, corner, None, "does not agree with signoff", str(error)))
            say(f"{row.name} at {corner}: sigma {analysis.sigma:.4g} {row.unit}, {analysis.verdict}")
    return analyses, solved, failures


def number(value):
    return f"{value:.4g}"


def span(bounds):
    return f"{bounds[0]:.4g} to {bounds[1]:.4g}"


def row_table(row, analyses, last, samples):
    """Table of one row at its corners, beside the last sign-off run's figure."""
    unit = f" ({row.unit})" if row.unit else ""
    header = ["corner", "samples", f"mean{unit}", f"sigma{unit}", f"95 % interval of sigma{unit}"]
    if row.statistic == "3sigma":
        header += [f"mean - 3 sigma{unit}", "95 % interval", f"mean + 3 sigma{unit}", "95 % interval"]
    header += ["verdict at 95 %", f"last sign-off, {row.samples} samples{unit}"]
    lines = []
    for corner in row.corners:
        before = " to ".join(number(value) for value in last.get(corner, []))
        analysis = analyses.get((row.name, corner))
        if analysis is None:
            lines.append([corner, "failed"] + [""] * (len(header) - 3) + [before])
            continue
        cells = [corner, str(analysis.count), f"{analysis.mean:.6g}", number(analysis.sigma), span(analysis.interval)]
        if row.statistic == "3sigma":
            cells += [number(analysis.statistic[0]), span(analysis.bootstrap[0]),
                      number(analysis.statistic[1]), span(analysis.bootstrap[1])]
        lines.append(cells + [analysis.verdict, before])
    limits = " and ".join(f"{word} {bar:g}{' ' + row.unit if row.unit else ''}" for word, bar in
                          (("at least", row.minimum), ("at most", row.maximum)) if bar is not None)
    title = f"{row.name}, {row.statistic} of {row.bench}.{row.figure} over {samples} samples ({limits})"
    text = pages.list_table(title, header, lines)
    done = [analyses[row.name, corner] for corner in row.corners if (row.name, corner) in analyses]
    if done:
        worst = mc.worst(done)
        side = "inside" if worst.margin >= 0 else "outside"
        text += (f"\nThe worst corner of {row.name} is {worst.corner}, {number(abs(worst.margin))}"
                 f"{' ' + row.unit if row.unit else ''} {side} its limit.\n")
    return text


def write_table(path, command, revision, rows, analyses, last, samples, failures, codes):
    """The generated document of the run."""
    lines = [f".. Generated by scripts/mc.py with `{command}` at commit {revision} on "
             f"{datetime.date.today().isoformat()}; do not edit.", ""]
    if codes:
        lines += ["Exit status of each ``signoff sim`` run: " +
                  ", ".join(f"{bench} {code}" for bench, code in codes.items()) + ".", ""]
    for row in rows:
        lines += [row_table(row, analyses, last.get(row.name, {}), samples), ""]
    unsolved = [failure for failure in failures if failure[3] == "did not solve"]
    other = [failure for failure in failures if failure[3] != "did not solve"]
    lines.append("Samples that did not solve:" if unsolved else "Every sample solved.")
    if unsolved:
        lines += [""] + [f"* {name} at {corner}, sample {seed}: {text}" for name, corner, seed, _, text in unsolved]
    if other:
        lines += ["", "Other failures of the run:", ""]
        lines += [f"* {name}: {mc.describe(problem)}" for name, *problem in other]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")


def histograms(row, solved, analyses, path):
    """One histogram of the row's figure at each corner."""
    figure, panels = plt.subplots(1, len(row.corners), figsize=(4.0 * len(row.corners), 3.4), dpi=100,
                                 squeeze=False)
    for axes, corner in zip(panels[0], row.corners):
        values = solved.get((row.name, corner), [])
        analysis = analyses.get((row.name, corner))
        if values:
            axes.hist(values, bins="auto", color="tab:blue", alpha=0.8)
        if analysis:
            axes.axvline(analysis.mean, color="black", linewidth=1.2)
            ends = analysis.statistic if row.statistic == "3sigma" else \
                [analysis.mean - analysis.sigma, analysis.mean + analysis.sigma]
            for end in ends:
                axes.axvline(end, color="black", linestyle="--", linewidth=1.0)
        axes.set_title(f"{corner}, {len(values)} samples")
        axes.set_xlabel(f"{row.figure}" + (f" ({row.unit})" if row.unit else ""))
    panels[0][0].set_ylabel("samples")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--jobs", type=int, help="cores for signoff sim")
    parser.add_argument("--reuse", action="store_true", help="analyse the records and values of the last run")
    parser.add_argument("--last", type=Path, default=LAST, help="folder of the last signoff run")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--figures", type=Path, default=FIGURES)
    args = parser.parse_args()
    if args.samples < 2:
        sys.exit("mc: --samples takes 2 or more")
    command = "scripts/mc.py " + " ".join(sys.argv[1:])
    where = records.folder()
    values = where / "values"

    # read the last sign-off run first, so that a missing report stops the run before its hours of simulation
    try:
        rows, corners = mc.rows(), mc.corners()
        last = {row.name: mc.last_signoff(args.last / "report.json", args.last / "spec" / "values.csv", row)
                for row in rows}
        revision = pages.revision(ROOT)
    except (mc.MonteCarloError, pages.PageError) as error:
        sys.exit(f"mc: {error}")
    say(f"last sign-off run read; {args.samples} samples at {', '.join(rows[0].corners)}, commit {revision}")

    # run each bench with fresh records
    start = time.monotonic()
    codes = {}
    if args.reuse:
        say(f"reusing the records under {where}")
    else:
        for row in rows:
            codes[row.bench] = simulate(row, args.samples, where, values, args.jobs)

    # analyse, then write the table and the histograms
    analyses, solved, failures = analyse(rows, corners, args.samples, where, values)
    failures += mc.exit_failures(rows, codes)
    write_table(args.table, command, revision, rows, analyses, last, args.samples, failures, codes)
    say(f"wrote {args.table}")
    for row in rows:
        path = args.figures / HISTOGRAMS[row.name]
        histograms(row, solved, analyses, path)
        say(f"drew {path}")
    say(f"done after {time.monotonic() - start:.0f} s")
    if failures:
        sys.exit("mc: " + "; ".join(f"{name}: {mc.describe(problem)}" for name, *problem in failures))


if __name__ == "__main__":
    main()
