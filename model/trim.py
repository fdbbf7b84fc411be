#!/usr/bin/env python3
"""Production trim code from two-tone tables"""

import argparse
import csv
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy as np

CODES = tuple(range(16))
MID_SCALE = 8
COLUMNS = ("code", "pin_dbm", "pout_dbm", "pim3_dbm")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FLAT_SPAN_DB = 0.5
PEAK_MARGIN_DB = 1.5
FIT_PASSES = 6
BIT_LINES = (
    ".param trim_bit0 = {trim_code - 2 * floor(trim_code / 2)}",
    ".param trim_bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}",
    ".param trim_bit2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}",
    ".param trim_bit3 = {floor(trim_code / 8) - 2 * floor(trim_code / 16)}",
)


class TrimError(Exception):
    """A two-tone table can't give a trim code."""


@dataclass
class Pick:
    code: int
    iip3_dbm: float
    gain_db: float
    rule: str
    measured_iip3_dbm: np.ndarray
    fitted_iip3_dbm: np.ndarray
    residual_db: float


def log(message):
    print(f"trim: {message}", file=sys.stderr)


def read_table(path):
    """Return the rows of a two-tone CSV table as a list of dicts of strings."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrimError(f"no table {path}")
    try:
        with path.open(newline="", encoding="utf-8-sig") as stream:
            lines = [line for line in csv.reader(stream) if any(field.strip() for field in line)]
    except (UnicodeDecodeError, csv.Error) as error:
        raise TrimError(f"{path} is not a readable CSV table ({error})") from None
    if not lines:
        raise TrimError(f"{path} is empty")

    # check the header
    header = [name.strip() for name in lines[0]]
    if len(set(header)) != len(header):
        raise TrimError(f"{path} repeats a column in its header {','.join(header)}")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TrimError(f"{path} has no column {', '.join(missing)} in its header {','.join(header)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=1):
        if len(fields) != len(header):
            raise TrimError(f"{path} row {number} has {len(fields)} fields, not {len(header)}")
        rows.append(dict(zip(header, fields)))
    if not rows:
        raise TrimError(f"{path} has a header and no rows")
    return rows


def number(value, name, row):
    try:
        result = float(str(value).strip())
    except (TypeError, ValueError):
        raise TrimError(f"row {row}: {name} is not a number ({value!r})") from None
    if not math.isfinite(result):
        raise TrimError(f"row {row}: {name} is not finite ({value!r})")
    return result


def parse_rows(rows):
    """Return {column: array in code order} of the table's four columns, or raise TrimError."""
    if not rows:
        raise TrimError("the table has no rows")
    values = {name: {} for name in COLUMNS}
    seen = {}
    for row_number, row in enumerate(rows, start=1):
        missing = [name for name in COLUMNS if name not in row or row[name] is None]
        if missing:
            raise TrimError(f"row {row_number} has no {', '.join(missing)}")

        # check the code
        code = number(row["code"], "code", row_number)
        if not code.is_integer():
            raise TrimError(f"row {row_number}: code {row['code']} is not an integer")
        code = int(code)
        if code not in CODES:
            raise TrimError(f"row {row_number}: code {code} is outside {CODES[0]} to {CODES[-1]}")
        if code in seen:
            raise TrimError(f"code {code} is repeated in rows {seen[code]} and {row_number}")
        seen[code] = row_number

        for name in COLUMNS[1:]:
            values[name][code] = number(row[name], name, row_number)

    absent = [code for code in CODES if code not in seen]
    if absent:
        raise TrimError(f"the table has no row for code {', '.join(map(str, absent))}")
    table = {"code": np.array(CODES)}
    table.update({name: np.array([values[name][code] for code in CODES]) for name in COLUMNS[1:]})
    return table


def intercept(table):
    """Return (IIP3 in dBm, gain in dB) at every code."""
    gain = table["pout_dbm"] - table["pin_dbm"]
    iip3 = table["pin_dbm"] + (table["pout_dbm"] - table["pim3_dbm"]) / 2
    return iip3, gain


def fit_im3(iip3_dbm, passes=FIT_PASSES):
    """Return (fit, reference): the least-squares quadratic in the code of the input-referred IM3 power at every code.

    The IM3 power is 10^(-(IIP3 - reference)/5), referred to the best measured
    IIP3 so that its least measured value is 1.
    Each pass weights a code by the inverse of the previous fit there, which
    makes the residuals relative, as the noise of a power measurement is.
    """
    power = 10.0 ** (-(iip3_dbm - np.max(iip3_dbm)) / 5)
    basis = np.vander((np.array(CODES) - 7.5) / 7.5, 3)
    scale = power
    for _ in range(passes):
        # floor the weights near a fitted null, where the fit can dip to zero
        weights = 1.0 / np.maximum(scale, 0.25)
        coefficients = np.linalg.lstsq(basis * weights[:, None], power * weights, rcond=None)[0]
        scale = basis @ coefficients
    return scale, np.max(iip3_dbm)


def pick(rows):
    """Return the Pick of a two-tone table given as a list of dicts, one per code 0 to 15.

    The code is the one where a least-squares quadratic of the input-referred IM3 power,
    10^(-IIP3/5), is least, unless a code measures more than PEAK_MARGIN_DB above that fit
    and no lower than the fitted code measures, which is a real peak and is taken instead.
    When the fitted IIP3 spans less than FLAT_SPAN_DB and there is no such peak, code 8 is kept.
    """
    table = parse_rows(rows)
    iip3, gain = intercept(table)
    fitted_power, reference = fit_im3(iip3)

    # read the fit back as IIP3, unbounded where it reaches a null
    with np.errstate(divide="ignore", invalid="ignore"):
        fitted = np.where(fitted_power > 0, reference - 5 * np.log10(fitted_power), np.inf)
    residual = iip3 - fitted
    finite = np.isfinite(fitted)
    rms = float(np.sqrt(np.mean(residual[finite] ** 2))) if finite.any() else float("nan")

    fitted_code = int(np.argmin(fitted_power))
    peaks = np.flatnonzero((residual > PEAK_MARGIN_DB) & (iip3 >= iip3[fitted_code]))
    span = float(np.ptp(fitted)) if finite.all() else math.inf
    if len(peaks):
        code, rule = int(peaks[np.argmax(iip3[peaks])]), "peak"
    elif span < FLAT_SPAN_DB:
        # Keep mid-scale when no code is measurably better, since it leaves the most range either way for drift.
        code, rule = MID_SCALE, "flat"
    else:
        code, rule = fitted_code, "fit"
    return Pick(code, float(iip3[code]), float(gain[code]), rule, iip3, fitted, rms)


def describe(result, name):
    """Print how a code was picked, for the log."""
    measured = result.measured_iip3_dbm
    fitted = result.fitted_iip3_dbm
    log(f"{name}: measured IIP3 {measured.min():.2f} to {measured.max():.2f} dBm, "
        f"best measured at code {int(np.argmax(measured))}")
    if np.isfinite(fitted).all():
        log(f"{name}: fitted IIP3 spans {np.ptp(fitted):.2f} dB, rms residual {result.residual_db:.2f} dB")
    else:
        log(f"{name}: the fit reaches a null at code {int(np.argmax(fitted))}")
    reasons = {
        "fit": "the fit's best code",
        "peak": f"a measured peak more than {PEAK_MARGIN_DB:g} dB above the fit",
        "flat": f"mid-scale, as the fit spans less than {FLAT_SPAN_DB:g} dB",
    }
    log(f"{name}: code {result.code}, {reasons[result.rule]}")
    if result.code in (CODES[0], CODES[-1]):
        log(f"{name}: warning: code {result.code} is at an end of the DAC's range, so the best code may lie beyond it")


def codes_deck(codes):
    """Return the text of trim/codes.sp for the codes of tt, ss_hot, ss_cold and ff_cold, in that order."""
    codes = list(codes)
    if len(codes) != len(CORNERS):
        raise TrimError(f"{len(codes)} codes given, not one for each of {', '.join(CORNERS)}")
    for corner, code in zip(CORNERS, codes):
        if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or code not in CODES:
            raise TrimError(f"{corner}: code {code!r} is not an integer from {CODES[0]} to {CODES[-1]}")
    terms = " + ".join(f"(corner_index == {index}) * {code}" for index, code in enumerate(codes))
    lines = [
        "* Trim codes by corner, written by model/trim.py from the model bench at each corner (make trim). Do not edit by hand.",
        f".param trim_code = {{{terms}}}",
        *BIT_LINES,
    ]
    return "\n".join(lines) + "\n"


def corner_code(corner, value):
    """Return the code of one corner, given directly or picked from its table."""
    if re.fullmatch(r"\s*\d+\s*", value):
        code = int(value)
        if code not in CODES:
            raise TrimError(f"{corner}: code {code} is outside {CODES[0]} to {CODES[-1]}")
        log(f"{corner}: code {code}, given")
        return code
    try:
        result = pick(read_table(value))
    except TrimError as error:
        raise TrimError(f"{corner}: {value}: {error}") from None
    describe(result, corner)
    return result.code


def write_atomic(path, text):
    """Write through a temporary file, so that a failed run leaves the old file whole."""
    path = pathlib.Path(path)
    temporary = path.with_name(path.name + ".new")
    temporary.write_text(text)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trim.py", description="Pick the trim DAC code from two-tone tables.")
    commands = parser.add_subparsers(dest="command", required=True)
    single = commands.add_parser("pick", help="pick the code of one two-tone table")
    single.add_argument("table")
    deck = commands.add_parser("codes", help="write trim/codes.sp from a table or a code at each corner")
    for corner in CORNERS:
        deck.add_argument(f"--{corner}", required=True, metavar="TABLE_OR_CODE")
    deck.add_argument("--out", help="file to write (default: standard output)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "pick":
            log(f"reading {arguments.table}")
            result = pick(read_table(arguments.table))
            describe(result, pathlib.Path(arguments.table).name)
            print(f"trim_code = {result.code}")
            print(f"trim_iip3_dbm = {result.iip3_dbm:.3f}")
            print(f"trim_gain_db = {result.gain_db:.3f}")
        else:
            codes = [corner_code(corner, getattr(arguments, corner)) for corner in CORNERS]
            text = codes_deck(codes)
            if arguments.out:
                write_atomic(arguments.out, text)
                log(f"wrote {arguments.out}")
            else:
                sys.stdout.write(text)
    except TrimError as error:
        log(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
