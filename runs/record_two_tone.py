#!/usr/bin/env python3
"""Transistor two-tone against the model, as a markdown table"""
import argparse
import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from record_blocks import RecordError, parse_command, read_header, read_summaries, wall_time  # noqa: E402

BENCH = "two_tone"
FIGURES = ("trim_code", "iip3_dbm", "gain_db", "pin_tone_dbm", "pout_tone_dbm", "im3_low_dbm", "im3_high_dbm")
MODEL_ROWS = ("iip3", "iip3_stretch")
AGREEMENT_DB = 2.0
NOT_RUN = "model not run"


def read_log(text):
    """Return the command, commit, corner and figures of one two-tone log."""
    command, commit = read_header(text)
    _, benches, corners = parse_command(command)
    if benches != [BENCH] or not corners or len(corners) != 1:
        raise RecordError(f"'{command}' is not one run of the {BENCH} bench at one corner")
    corner = corners[0]
    figures = read_summaries(text).get(BENCH, {}).get(corner)
    if figures is None:
        raise RecordError(f"'{command}' printed no figures of {BENCH} at {corner}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RecordError(f"{BENCH} at {corner} printed no {', '.join(missing)}")
    try:
        values = {name: float(figures[name]) for name in FIGURES}
    except ValueError:
        raise RecordError(f"{BENCH} at {corner} printed a figure that is not a number") from None
    return command, commit, corner, values


def read_model(path):
    """Return {corner: model IIP3} from a signoff values.csv of the model bench."""
    try:
        with open(path, newline="") as file:
            rows = list(csv.DictReader(file))
    except OSError as error:
        raise RecordError(f"cannot read the model values {path}: {error}") from None
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise RecordError(f"{path} is not a signoff values.csv with row, where and value columns")
    model = {}
    for row in rows:
        if row["row"] not in MODEL_ROWS:
            continue
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise RecordError(f"{path}: {row['row']} at {row['where']} has no number ('{row['value']}')") from None
        corner = row["where"]
        if corner in model and abs(model[corner] - value) > 1e-9:
            raise RecordError(f"{path}: the rows {', '.join(MODEL_ROWS)} give two IIP3 figures at {corner}")
        model[corner] = value
    return model


def comparison(transistor, model):
    """Return the model figure, the difference and the verdict of one corner as text."""
    if model is None:
        return NOT_RUN, "", NOT_RUN
    difference = transistor - model
    return f"{model:.2f}", f"{difference:+.2f}", "pass" if abs(difference) <= AGREEMENT_DB else "fail"


def document(runs, model, model_path=None):
    """Return runs/two_tone.md as text from the runs in corner order and the model figures."""
    commits = {run["commit"] for run in runs}
    if len(commits) != 1:
        raise RecordError(f"the logs come from different commits: {', '.join(sorted(commits))}")
    commit = commits.pop()
    state = "with uncommitted changes to the tracked files" if commit.endswith("-dirty") else "with no uncommitted changes"
    if model_path:
        source = f"The model's IIP3 comes from `{model_path}`, which `signoff sim signoff/lna.toml model --samples 0` wrote (make trim-fresh, run by make two-tone before the transistor runs). "
    else:
        source = "No values of the model bench (`signoff sim signoff/lna.toml model`) were found, so no corner has a model figure. "
    lines = ["# Transistor two-tone against the model", "",
             f"These figures were written by `make two-tone` on commit {commit.removesuffix('-dirty')}, {state}. "
             "The whole amplifier is simulated with the core extracted from its layout and every other block from its schematic, "
             "at the trim code that trim/codes.sp gives the corner. "
             "Two tones at 5.20 and 5.21 GHz are driven from 50 ohm and one 100 ns beat is read at the output. "
             "The intercept is referred to the available input power of a tone and is the worse of the two sides.", "",
             f"{source}A corner where the two differ by more than {AGREEMENT_DB:g} dB is a design failure, "
             f"and a corner without a model figure says \"{NOT_RUN}\", which is not a pass.", "",
             "| Corner | Trim code | IIP3, transistors (dBm) | Gain (dB) | IIP3, model (dBm) | Difference (dB) | Within 2 dB |",
             "|---|---|---|---|---|---|---|"]
    for run in runs:
        figures = run["figures"]
        model_text, difference, verdict = comparison(figures["iip3_dbm"], model.get(run["corner"]))
        lines.append(f"| {run['corner']} | {figures['trim_code']:.0f} | {figures['iip3_dbm']:.2f} | {figures['gain_db']:.2f} | "
                     f"{model_text} | {difference} | {verdict} |")
    lines += ["", "## Tones and products", "",
              "Powers are a tone's available input power and the output power into 50 ohm. "
              "The low product is at 5.19 GHz and the high one at 5.22 GHz.", "",
              "| Corner | Input a tone (dBm) | Output a tone (dBm) | Low product (dBm) | High product (dBm) |",
              "|---|---|---|---|---|"]
    for run in runs:
        figures = run["figures"]
        lines.append(f"| {run['corner']} | {figures['pin_tone_dbm']:.2f} | {figures['pout_tone_dbm']:.2f} | "
                     f"{figures['im3_low_dbm']:.2f} | {figures['im3_high_dbm']:.2f} |")
    lines += ["", "## Runs", "",
              "The core was drawn by `make layout` first. The time is the wall time of each command, two corners at a time.", "",
              "| Command | Minutes |", "|---|---|"]
    lines += [f"| `{run['command']}` | {run['minutes']} |" for run in runs]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="table the two-tone logs against the model")
    parser.add_argument("logs", nargs="+")
    parser.add_argument("--model", help="spec/values.csv of a model run")
    arguments = parser.parse_args()

    # read every corner's log
    runs = []
    for path in arguments.logs:
        print(f"record_two_tone: reading {path}", file=sys.stderr)
        try:
            text = pathlib.Path(path).read_text()
            command, commit, corner, figures = read_log(text)
        except OSError as error:
            sys.exit(f"record_two_tone: {error}")
        except RecordError as error:
            sys.exit(f"record_two_tone: {path}: {error}")
        if corner in [run["corner"] for run in runs]:
            sys.exit(f"record_two_tone: {corner} is given twice")
        runs.append({"command": command, "commit": commit, "corner": corner, "figures": figures, "minutes": wall_time(text)})

    # read the model's figures, if it was run
    try:
        model = read_model(arguments.model) if arguments.model else {}
        text = document(runs, model, arguments.model)
    except RecordError as error:
        sys.exit(f"record_two_tone: {error}")
    sys.stdout.write(text)
    print(f"record_two_tone: {len(runs)} corners, {len(model)} with a model figure", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
