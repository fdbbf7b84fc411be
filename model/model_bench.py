#!/usr/bin/env python3
"""Model bench: block benches, fit, trim and the model's two-tone"""
import csv
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import fit  # noqa: E402
from fit import FitError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL_OSDI = ROOT / "build/model/lna.osdi"
KIT_OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
CODES = range(16)

# two tones of -30 dBm available a tone, 10 MHz apart, as the trim measures them
TONE_VOLTS = 0.02
TONES = (5.20e9, 5.21e9)
WINDOW = (2e-9, 102e-9)

# the fit's own spacing, for the model's check against the front-end run
WIDE_TONES = (fit.TONE_LOW, fit.TONE_HIGH)
WIDE_WINDOW = fit.WINDOW
WIDE_VOLTS = fit.FRONT_END_TONE_VOLTS

# the first stage follows the DAC current; the output stage does not
FIRST_STAGE = ["gin", "bin", "tin", "gm1", "gm3", "t3", "gz", "cz"]
OUTPUT_STAGE = ["tout", "gmo1", "gmo3", "to3", "gout", "bout"]
REFERENCE_CODE = 8


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment():
    """Return the run folder, header and netlist that signoff passes, or stop."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"model: {', '.join(missing)} not set, so there is nothing to simulate")
    folder, header, netlist = (pathlib.Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            sys.exit(f"model: no file {path}")
    if not MODEL_OSDI.is_file():
        sys.exit(f"model: no compiled model {MODEL_OSDI.relative_to(ROOT)}; run make model")
    return folder, header, netlist


def write_start_file(folder):
    """Write the run folder's ngspice start-up file: one thread, the kit's and the model's OSDI."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}.osdi" for name in KIT_OSDI]
    lines.append(f"osdi {MODEL_OSDI}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def render(deck, header, netlist):
    """Return a bench deck with the run's header, netlist and folders filled in."""
    text = (ROOT / deck).read_text()
    for name, value in [("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist), ("$ROOT", ROOT),
                        ("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))]:
        text = text.replace(name, str(value))
    return text


def simulate(folder, name, text):
    """Run one deck in the run folder and return its log, or stop if ngspice fails."""
    (folder / f"{name}.sp").write_text(text)
    log(f"running {name}")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    failed = [line for line in output.splitlines() if "error" in line.lower() and "no error" not in line.lower()]
    if result.returncode != 0 or failed:
        sys.exit(f"model: ngspice failed on {name} (exit {result.returncode}): {failed[:3]}")
    return output


def dac_currents(front_log):
    """Return the DAC current in uA at every code from the front-end log."""
    currents = {}
    for line in front_log.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "code" and words[2] == "i3_ua":
            currents[int(float(words[1]))] = float(words[3])
    if sorted(currents) != list(CODES):
        raise FitError(f"the front-end log gives the DAC current at codes {sorted(currents)}, not 0 to 15")
    return [currents[code] for code in CODES]


def dac_error_pct(currents):
    """Return the worst code error against 0.75 + code/30, normalised to the mean of codes 0 and 15."""
    currents = np.array(currents, dtype=float)
    if np.any(currents <= 0):
        raise FitError("a code sinks no current")
    normal = (currents[0] + currents[-1]) / 2
    return float(np.max(100 * abs(currents / normal - (0.75 + np.arange(16) / 30))))


def dac_dnl_lsb(currents):
    """Return the worst step between adjacent codes, off one LSB of the code law, in LSB."""
    currents = np.array(currents, dtype=float)
    if np.any(currents <= 0):
        raise FitError("a code sinks no current")
    lsb = (currents[0] + currents[-1]) / 2 / 30
    return float(np.max(abs(np.diff(currents) / lsb - 1)))


def model_deck(model, currents, tones, volts, window, analysis):
    """Return a deck of the model at the DAC current of every code, each with two tones from 50 ohm into 50 ohm."""
    lines = ["kotare-lna model at every trim code", ""]
    settings = " ".join(f"{name}={value:.9g}" for name, value in model.items())
    lines += [f".model lna kotare_lna {settings}", ""]
    for code, current in enumerate(currents):
        lines += [
            f"VA{code} sa{code} 0 dc 0 ac 1 sin(0 {volts} {tones[0]:.6g})",
            f"VB{code} sb{code} sa{code} dc 0 sin(0 {volts} {tones[1]:.6g})",
            f"RS{code} sb{code} in{code} 50",
            f"CI{code} in{code} 0 100f",
            f"N{code} in{code} out{code} lna i3={current:.9g}",
            f"CO{code} out{code} 0 100f",
            f"RL{code} out{code} 0 50",
        ]
    outputs = " ".join(f"v(out{code})" for code in CODES)
    lines += ["", ".control", f"save {outputs}", "set wr_singlescale", "set wr_vecnames"]
    if analysis == "ac":
        lines += ["ac lin 1 5.2g 5.2g", f"wrdata model_ac.dat {outputs}"]
    else:
        # A 5 ps step reads the products 0.2 dB high. At 1 ps a known cubic gives its
        # analytic intercept within 0.01 dB, and reltol 1e-6 changes nothing.
        step = 1e-12
        lines += [f"tran {step:g} {window[1]:g} {window[0] - 0.1e-9:g}", f"wrdata model_{analysis}.dat {outputs}"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def two_tone(path, tones, volts, window):
    """Return (pin, pout, pim3) in dBm at every code from a model two-tone file."""
    time, traces = fit.read_tran(path, 16)
    spacing = tones[1] - tones[0]
    pin = fit.power_dbm(volts / 2)
    rows = []
    for trace in traces:
        fundamentals = [fit.power_dbm(abs(fit.phasor(time, trace, f, window))) for f in tones]
        products = [fit.power_dbm(abs(fit.phasor(time, trace, f, window))) for f in (tones[0] - spacing, tones[1] + spacing)]
        rows.append((pin, sum(fundamentals) / 2, max(products)))
    return rows


def model_card(front, output, currents):
    """Return the model's parameters, with each first-stage one a quadratic in the DAC current, and the worst residual."""
    reference = currents[REFERENCE_CODE]
    model = {"i3ref": reference}
    worst = 0.0
    for name in FIRST_STAGE:
        coefficients, residual = fit.current_quadratic([values[name] for values in front], currents, reference)
        model.update({f"{name}_{order}": value for order, value in enumerate(coefficients)})
        worst = max(worst, residual)
    model.update({name: output[name] for name in OUTPUT_STAGE})
    return model, worst


def trim(table):
    """Return the code that the trim procedure picks from the model's table."""
    result = subprocess.run([sys.executable, str(ROOT / "model/trim.py"), "pick", str(table)], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.exit(f"model: the trim failed on {table}")
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "trim_code" and words[1] == "=":
            return int(words[2])
    sys.exit("model: the trim printed no trim_code")


def main():
    folder, header, netlist = environment()
    write_start_file(folder)

    # run the block benches
    front_log = simulate(folder, "front_end", render("benches/model/front_end.sp", header, netlist))
    simulate(folder, "output_stage", render("benches/model/output_stage.sp", header, netlist))

    # fit every code
    try:
        currents = dac_currents(front_log)
        output = fit.fit_output_stage(folder)
        front = [fit.fit_front_end(folder, code) for code in CODES]
    except FitError as error:
        sys.exit(f"model: {error}")
    amperes = [current * 1e-6 for current in currents]
    model, worst = model_card(front, output, amperes)
    log(f"fitted 16 codes: gm1 {front[0]['gm1'] * 1e3:.1f} to {front[-1]['gm1'] * 1e3:.1f} mS, gmo3 {output['gmo3']:.3g} A/V3, "
        f"quadratics in I3 within {worst * 100:.2f}% of every code's fit")

    # simulate the model
    simulate(folder, "model_ac", model_deck(model, amperes, TONES, TONE_VOLTS, WINDOW, "ac"))
    simulate(folder, "model_tone", model_deck(model, amperes, TONES, TONE_VOLTS, WINDOW, "tone"))
    simulate(folder, "model_wide", model_deck(model, amperes, WIDE_TONES, WIDE_VOLTS, WIDE_WINDOW, "wide"))
    try:
        _, model_s21 = fit.read_ac(folder / "model_ac.dat", 16)
        tone = two_tone(folder / "model_tone.dat", TONES, TONE_VOLTS, WINDOW)
        wide = two_tone(folder / "model_wide.dat", WIDE_TONES, WIDE_VOLTS, WIDE_WINDOW)
    except FitError as error:
        sys.exit(f"model: {error}")

    # table every code for the trim
    rows = []
    for code in CODES:
        pin, pout, pim3 = tone[code]
        wide_pin, wide_pout, wide_pim3 = wide[code]
        rows.append({
            "code": code, "pin_dbm": pin, "pout_dbm": pout, "pim3_dbm": pim3,
            "gain_db": pout - pin, "iip3_dbm": pin + (pout - pim3) / 2,
            "i3_ua": currents[code],
            "model_s21_db": 20 * math.log10(abs(2 * model_s21[code][0])),
            "transistor_s21_db": front[code]["s21_db"],
            "model_wide_iip3_dbm": wide_pin + (wide_pout - wide_pim3) / 2,
            "transistor_wide_iip3_dbm": front[code]["wide_iip3_dbm"],
        })
    table = folder / "model_codes.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.6g}" if isinstance(value, float) else value) for name, value in row.items()})
    with open(folder / "model_parameters.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["code", "i3"] + FIRST_STAGE + OUTPUT_STAGE)
        writer.writeheader()
        for code in CODES:
            values = dict(front[code], **output)
            writer.writerow({"code": code, "i3": f"{amperes[code]:.9g}",
                             **{name: f"{values[name]:.9g}" for name in FIRST_STAGE + OUTPUT_STAGE}})
    (folder / "model_card.txt").write_text(f".model lna kotare_lna {' '.join(f'{name}={value:.9g}' for name, value in model.items())}\n")

    # trim and report at the chosen code
    code = trim(table)
    row = rows[code]
    figures = {
        "trim_code": code,
        "iip3_dbm": row["iip3_dbm"],
        "gain_db": row["gain_db"],
        "s21_error_db": abs(row["model_s21_db"] - row["transistor_s21_db"]),
        "model_s21_db": row["model_s21_db"],
        "transistor_s21_db": row["transistor_s21_db"],
        "dac_error_pct": dac_error_pct(currents),
        "dac_dnl_lsb": dac_dnl_lsb(currents),
        "i3_ma": row["i3_ua"] / 1e3,
        "wide_iip3_error_db": abs(row["model_wide_iip3_dbm"] - row["transistor_wide_iip3_dbm"]),
        "current_fit_error_pct": worst * 100,
    }
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
