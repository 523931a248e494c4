"""Threshold and trim figures for the user guide

Reads the run logs of the threshold bench and draws two figures:

- threshold_code.png: the threshold of the sample without mismatch at each of the 16 codes, from
  `signoff sim signoff/channel.toml threshold --corner tt --samples 0 --at fixed_code=0,...,15`
- threshold_hist.png: the thresholds of the 40 mismatch samples after trim and at the middle code,
  from `signoff run signoff/channel.toml` (or `signoff sim ... threshold --corner tt`)

Run it as

    python3 doc/figures/plot_threshold.py collect RUN_FOLDER CODE_FOLDER   # writes the two tables
    python3 doc/figures/plot_threshold.py plot                             # draws from the tables

where RUN_FOLDER holds the tt_sample_N folders and CODE_FOLDER the tt_fixed_code_N folders. The
tables threshold_samples.csv and threshold_codes.csv are committed beside the figures, so that you
can draw them again without the runs.
"""

import csv
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SAMPLES = HERE / "threshold_samples.csv"
CODES = HERE / "threshold_codes.csv"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
# The notes that the bench prints when a search ends without a threshold
NO_THRESHOLD = ("fires at zero charge", "never fires", "window's close")


class ThresholdLogError(RuntimeError):
    pass


def read_log(path):
    """The figures and the search notes of one threshold run log."""
    if not path.is_file():
        raise ThresholdLogError(f"{path} is missing")
    figures, notes = {}, []
    for line in path.read_text().splitlines():
        if line.startswith("threshold: "):
            notes.append(line[len("threshold: "):])
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in ("code", "threshold_e", "threshold_untrimmed_e",
                                                "static_threshold_mv", "baseline_offset_mv"):
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ThresholdLogError(f"{path}: cannot read '{line}'") from None

    # Require the code and, for each search, a threshold or a note that says why there is none
    if "code" not in figures:
        raise ThresholdLogError(f"{path}: no code printed")
    for name, search in (("threshold_e", "search 0"), ("threshold_untrimmed_e", "search 1")):
        if name in figures:
            continue
        ended = any(note.startswith(search) and any(reason in note for reason in NO_THRESHOLD) for note in notes)
        # The untrimmed search is skipped at the middle code, and then ends as the trimmed one did
        shared = name == "threshold_untrimmed_e" and "threshold_e" not in figures and any(
            "middle code" in note for note in notes)
        if not (ended or shared):
            raise ThresholdLogError(f"{path}: neither {name} nor a note on how {search} ended")
    return figures, notes


def summary(values):
    """Mean and sample standard deviation (n - 1) of a list of thresholds."""
    if len(values) < 2:
        raise ThresholdLogError(f"{len(values)} values are too few for a spread")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def numbered(folder, prefix):
    """The run folders NAME_prefix_N of a bench folder, in the order of N."""
    found = {}
    for path in Path(folder).glob(f"*{prefix}*"):
        number = path.name.rsplit("_", 1)[1]
        found[int(float(number))] = path
    if not found:
        raise ThresholdLogError(f"no {prefix} folders in {folder}")
    return [found[key] for key in sorted(found)]


def cell(figures, name):
    return "" if name not in figures else f"{figures[name]:.1f}"


def collect(run_folder, code_folder):
    """Write the two tables from the run logs."""
    source = f"# written by doc/figures/plot_threshold.py collect from {run_folder} and {code_folder}\n"

    # Tabulate the mismatch samples
    rows = []
    for path in numbered(run_folder, "sample_"):
        figures, _ = read_log(path / "run.log")
        rows.append([path.name.rsplit("_", 1)[1], int(figures["code"]), cell(figures, "threshold_e"),
                     cell(figures, "threshold_untrimmed_e"), cell(figures, "static_threshold_mv"),
                     cell(figures, "baseline_offset_mv")])
    with SAMPLES.open("w", newline="") as handle:
        handle.write(source)
        writer = csv.writer(handle)
        writer.writerow(["sample", "code", "threshold_e", "threshold_untrimmed_e", "static_threshold_mv",
                         "baseline_offset_mv"])
        writer.writerows(rows)
    print(f"plot_threshold: {len(rows)} samples into {SAMPLES.name}")

    # Tabulate the sample without mismatch at each fixed code
    rows = []
    for path in numbered(code_folder, "fixed_code_"):
        figures, notes = read_log(path / "run.log")
        note = next((text for text in notes if text.startswith("search 0")), "")
        rows.append([int(figures["code"]), cell(figures, "threshold_e"), cell(figures, "static_threshold_mv"),
                     note.partition(" ")[2].partition(" ")[2]])
    if sorted(row[0] for row in rows) != list(range(16)):
        raise ThresholdLogError(f"the fixed-code runs cover codes {[row[0] for row in rows]}, not 0 to 15")
    with CODES.open("w", newline="") as handle:
        handle.write(source)
        writer = csv.writer(handle)
        writer.writerow(["code", "threshold_e", "static_threshold_mv", "note"])
        writer.writerows(sorted(rows))
    print(f"plot_threshold: 16 codes into {CODES.name}")


def read_table(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def plot():
    """Draw both figures from the committed tables."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw the threshold against the code, marking the codes that fire at zero charge
    codes = read_table(CODES)
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    found = [(int(row["code"]), float(row["threshold_e"])) for row in codes if row["threshold_e"]]
    zero = [int(row["code"]) for row in codes if "zero" in row["note"]]
    axis.plot([c for c, _ in found], [t for _, t in found], "ko-", label="threshold, bisection on the charge")
    if zero:
        axis.plot(zero, [0] * len(zero), "rx", label="fires at zero charge")
    axis.axhline(1000, color="grey", lw=0.8, ls=":", label="operating threshold")
    axis.set_xlabel("trim code")
    axis.set_ylabel("threshold (e-)")
    axis.set_title("Sample without mismatch, extracted channel, tt")
    axis.set_xticks(range(16))
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "threshold_code.png", dpi=110)
    print("plot_threshold: threshold_code.png written")

    # Draw the histogram of the samples before and after trim
    samples = read_table(SAMPLES)
    trimmed = [float(row["threshold_e"]) for row in samples if row["threshold_e"]]
    untrimmed = [float(row["threshold_untrimmed_e"]) for row in samples if row["threshold_untrimmed_e"]]
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    bins = range(0, 2050, 50)
    for values, colour, label in ((untrimmed, "C1", "code 8 for every sample"), (trimmed, "C0", "after trim")):
        mean, sigma = summary(values)
        axis.hist(values, bins=bins, color=colour, alpha=0.7,
                  label=f"{label}: {len(values)} samples, mean {mean:.0f} e-, sigma {sigma:.0f} e-")
    axis.set_xlabel("threshold (e-)")
    axis.set_ylabel("samples")
    axis.set_title("40 mismatch samples, extracted channel, tt")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "threshold_hist.png", dpi=110)
    print("plot_threshold: threshold_hist.png written")


def main(arguments):
    if arguments[:1] == ["collect"] and len(arguments) == 3:
        collect(Path(arguments[1]), Path(arguments[2]))
    elif arguments == ["plot"]:
        plot()
    else:
        raise SystemExit(__doc__)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ThresholdLogError as error:
        print(f"plot_threshold: {error}", file=sys.stderr)
        sys.exit(1)
