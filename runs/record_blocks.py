#!/usr/bin/env python3
"""Block bench figures as markdown tables"""
import pathlib
import re
import shlex
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
VALUE_OPTIONS = {"-D", "-j", "--out", "--corner", "--samples", "--at", "--seed"}


class RecordError(Exception):
    """The signoff sim output can't be tabled."""


def read_summaries(text):
    """Return {bench: {corner: {figure: text value}}} from signoff sim's summary lines."""
    benches = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        bench, corner, body = match.groups()
        if not FIGURE.match(body.split(", ")[0].strip()):
            raise RecordError(f"{bench} at {corner} gave no figures: {body[:120]}")
        figures = {}
        for item in body.split(", "):
            item = item.strip()
            if re.search(r" and \d+ more$", item):
                raise RecordError(f"{bench} at {corner} printed more figures than the summary line shows")
            figure = FIGURE.match(item)
            if not figure:
                raise RecordError(f"{bench} at {corner}: '{item[:60]}' is not name=value")
            if figure.group(2) == "none":
                raise RecordError(f"{bench} at {corner} has no number for {figure.group(1)}")
            figures[figure.group(1)] = figure.group(2)
        if corner in benches.setdefault(bench, {}):
            raise RecordError(f"{bench} at {corner} is reported twice")
        benches[bench][corner] = figures
    if not benches:
        raise RecordError("the output holds no summary line, so no bench ran")
    return benches


def read_header(text):
    """Return the command and commit lines that head a block log."""
    header = {}
    for line in text.splitlines()[:2]:
        key, _, value = line.partition(" ")
        header[key] = value.strip()
    if "sim" not in header.get("command", "").split():
        raise RecordError("the log does not begin with the line 'command ... sim CONFIG BENCH'")
    if not header.get("commit"):
        raise RecordError("the log's second line does not name the commit")
    return header["command"], header["commit"]


def parse_command(command):
    """Return the configuration, the benches and the --corner list of a signoff sim command."""
    words = shlex.split(command)
    words = words[words.index("sim") + 1:]
    positional, corners = [], None
    while words:
        word = words.pop(0)
        if word in VALUE_OPTIONS:
            if not words:
                raise RecordError(f"{word} has no value in '{command}'")
            value = words.pop(0)
            if word == "--corner":
                corners = value.split(",")
        elif word.startswith("-"):
            continue
        else:
            positional.append(word)
    if len(positional) < 2:
        raise RecordError(f"'{command}' names no configuration and bench")
    return positional[0], positional[1:], corners


def config_corners(path, root=ROOT):
    """Return the corner names of a signoff configuration and the files it includes."""
    names = []
    pending = [root / path]
    while pending:
        file = pending.pop(0)
        try:
            config = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"cannot read the configuration {file}: {error}") from None
        names += [corner["name"] for corner in config.get("corner", [])]
        included = config.get("include", [])
        pending += [root / one for one in ([included] if isinstance(included, str) else included)]
    if not names:
        raise RecordError(f"the configuration {path} names no corner")
    return names


def wall_time(text):
    """Return the 'took N s' line that ends a block log, in minutes, or an empty string."""
    match = re.search(r"(?m)^took (\d+) s$", text)
    return f"{int(match.group(1)) / 60:.1f}" if match else ""


def read_log(text, root=ROOT):
    """Return the command, commit and figures of one log, and refuse a bench or corner without figures."""
    command, commit = read_header(text)
    config, benches, corners = parse_command(command)
    corners = corners or config_corners(config, root)
    figures = read_summaries(text)
    for bench in benches:
        missing = [corner for corner in corners if corner not in figures.get(bench, {})]
        if missing:
            raise RecordError(f"'{command}' printed no figures of {bench} at {', '.join(missing)}")
    return command, commit, figures


def merge(logs):
    """Return the commands, the one commit and {bench: {corner: figures}} of several logs."""
    commits = {commit for _, commit, _ in logs}
    if len(commits) != 1:
        raise RecordError(f"the logs come from different commits: {', '.join(sorted(commits))}")
    commands, benches = [], {}
    for command, _, figures in logs:
        commands.append(command)
        for bench, corners in figures.items():
            for corner, values in corners.items():
                if corner in benches.setdefault(bench, {}):
                    raise RecordError(f"{bench} at {corner} is reported twice")
                benches[bench][corner] = values
    return commands, commits.pop(), benches


def table(corners):
    """Return one markdown table with a row a figure and a column a corner."""
    names = []
    for figures in corners.values():
        names += [name for name in figures if name not in names]
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(corners[corner].get(name, "") for corner in corners) + " |")
    return lines


def document(commands, commit, benches, minutes=None):
    """Return runs/blocks.md as text."""
    state = "with uncommitted changes to the tracked files" if commit.endswith("-dirty") else "with no uncommitted changes"
    lines = ["# Block benches at the corners and the crossings", "",
             f"These figures were written by `make blocks` on commit {commit.removesuffix('-dirty')}, {state}. "
             "runs/record_blocks.py tables the summary lines that `signoff sim` printed, one table a bench. "
             "The core is extracted from its layout and the other blocks are simulated from their schematics. "
             "The crossings are ss with bcs passives (ss_bcs), ff at 1.14 V and 85 C (ff_low_hot), sf and fs, "
             "and no row judges them.", "",
             "## Runs", "",
             "Each command ran with the core drawn by `make layout`. The time is the wall time of the whole command.", "",
             "| Command | Minutes |", "|---|---|"]
    minutes = minutes or [""] * len(commands)
    lines += [f"| `{command}` | {time} |" for command, time in zip(commands, minutes)]
    for bench, corners in benches.items():
        lines += ["", f"## {bench}", "", *table(corners)]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) < 2:
        sys.exit("record_blocks: give the logs of signoff sim to table")
    logs, minutes = [], []
    for path in sys.argv[1:]:
        print(f"record_blocks: reading {path}", file=sys.stderr)
        try:
            text = pathlib.Path(path).read_text()
        except OSError as error:
            sys.exit(f"record_blocks: {error}")
        try:
            logs.append(read_log(text))
            minutes.append(wall_time(text))
        except RecordError as error:
            sys.exit(f"record_blocks: {path}: {error}")
    try:
        commands, commit, benches = merge(logs)
    except RecordError as error:
        sys.exit(f"record_blocks: {error}")
    sys.stdout.write(document(commands, commit, benches, minutes))
    print(f"record_blocks: {len(benches)} benches from {len(logs)} logs", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
