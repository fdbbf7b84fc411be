#!/usr/bin/env python3
"""Trim DAC across corners"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "design"))
import corners  # noqa: E402

DECK = ROOT / "benches" / "dac.sp"
STAND_IN = ROOT / "benches" / "blocks" / "dac_bias_stand_in.sp"
RUN_DIR = pathlib.Path("/tmp/kotare_dac_corners")
CORNER_ORDER = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_bcs", "ff_low_hot", "sf", "fs"]
FIGURES = ["i3_code0_ma", "i3_code8_ma", "i3_code15_ma", "dac_error_pct", "dac_gm_ms",
           "dac_gout_ms", "dac_hold_pct", "dac_cout_ff", "dac_pd_na", "dac_settle_ns"]
BIAS_INCLUDE = ".include $ROOT/ip/lna_bias.sp"


class DeckError(RuntimeError):
    """The deck could not be built or its output could not be read."""


def build_deck(text, corner, stand_in=False):
    """Put the corner's header after the deck's own lines, as sign-off does."""
    if BIAS_INCLUDE not in text:
        raise DeckError(f"{DECK.name} has no line '{BIAS_INCLUDE}'")
    if stand_in:
        text = text.replace(BIAS_INCLUDE, f".include {STAND_IN}")
    body, end, _ = text.rpartition("\n.end")
    if not end:
        raise DeckError(f"{DECK.name} has no .end line")
    return body + "\n\n" + corners.header(corner) + "\n.end\n"


def read_figures(log, names=FIGURES):
    """Take every named figure from ngspice output; raise if one is missing or not finite."""
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
        if len(found) != 1:
            raise DeckError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise DeckError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise DeckError(f"{name} = {value} is not finite")
        figures[name] = value
    return figures


def run_corner(corner, stand_in):
    tag = "stand_in" if stand_in else "bias"
    deck = build_deck(DECK.read_text(), corner, stand_in)
    log = corners.run(deck, RUN_DIR / tag / corner)
    return read_figures(log)


def table(results):
    lines = ["| Figure | " + " | ".join(results) + " |", "|---" * (len(results) + 1) + "|"]
    for name in FIGURES:
        lines.append(f"| {name} | " + " | ".join(f"{results[corner][name]:.4g}" for corner in results) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", action="store_true",
                        help="feed NBIAS from a bench current source in place of lna_bias")
    parser.add_argument("--corner", action="append", choices=CORNER_ORDER,
                        help="corner to run (repeatable); default every corner and crossing")
    args = parser.parse_args(argv)
    os.environ["ROOT"] = str(ROOT)
    selected = args.corner or CORNER_ORDER

    # run two corners at a time
    results, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {corner: pool.submit(run_corner, corner, args.stand_in) for corner in selected}
        for corner in selected:
            try:
                results[corner] = jobs[corner].result()
                print(f"{corner}: i3 {results[corner]['i3_code8_ma']:.3f} mA at code 8", flush=True)
            except (RuntimeError, OSError) as error:
                failed.append(corner)
                print(f"{corner}: FAILED\n{error}", file=sys.stderr, flush=True)

    if results:
        source = "bench current source" if args.stand_in else "lna_bias"
        print(f"\nNBIAS from {source}\n")
        print(table(results))
    if failed:
        print(f"\nfailed corners: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
