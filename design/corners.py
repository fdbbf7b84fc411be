"""Corner headers and a plain ngspice runner for block benches."""
import os
import pathlib
import re
import subprocess

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
ROOT = pathlib.Path(__file__).resolve().parent.parent

# process, supply, temperature, passives, corner_index
CORNERS = {
    "tt": ("tt", 1.20, 27, "typ", 0),
    "ss_hot": ("ss", 1.14, 85, "wcs", 1),
    "ss_cold": ("ss", 1.14, -20, "wcs", 2),
    "ff_cold": ("ff", 1.26, -20, "bcs", 3),
    # crossings run once outside sign-off
    "ss_bcs": ("ss", 1.14, -20, "bcs", 2),
    "ff_low_hot": ("ff", 1.14, 85, "bcs", 3),
    "sf": ("sf", 1.20, 27, "typ", 0),
    "fs": ("fs", 1.20, 27, "typ", 0),
}

SIGNED_OFF = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def header(corner, mismatch=False, seed=1):
    """Return the model and condition lines that sign-off puts above a deck."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner}")
    process, vdd, temp, passive, index = CORNERS[corner]
    suffix = "_mismatch" if mismatch else ""
    lines = [
        f"* {corner}: {process}, {vdd} V, {temp} C, passives {passive}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerRES.lib res_{passive}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}{suffix}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param corner_index={index}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    """Return the start-up lines that load the kit's compiled device models."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi '{osdi}/{name}'")
    return "\n".join(lines) + "\n"


def run(deck, folder, timeout=1800):
    """Run one deck in its own folder and return ngspice's output; raise on any failure."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / "run.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                          text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*Error|fatal|aborted", log, re.M | re.I):
        raise RuntimeError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return log


def read_scalar(log, name):
    """Return the value that ngspice printed as `name = value`; raise if absent or repeated."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if len(found) != 1:
        raise ValueError(f"{name}: expected one printed value, found {len(found)}")
    return float(found[0])


def run_table(measure, argv, default):
    """Measure each named corner, report as it goes, then print one table of the figures."""
    selected = argv or default
    for corner in selected:
        if corner not in CORNERS:
            raise SystemExit(f"unknown corner {corner}")
    results = {}
    for corner in selected:
        print(f"running {corner}", flush=True)
        results[corner] = measure(corner)
        print("  " + "  ".join(f"{k} = {v:.4g}" for k, v in results[corner].items()), flush=True)
    names = list(next(iter(results.values())))
    print("| corner | " + " | ".join(names) + " |")
    print("|---" * (len(names) + 1) + "|")
    for corner, figures in results.items():
        print(f"| {corner} | " + " | ".join(f"{figures[n]:.3g}" for n in names) + " |")
    return 0
