#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plots.py  Datasheet plots from bench runs
# ----------------------------------------------------------------------
import argparse
import io
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import PIL.Image  # noqa: E402
import PIL.PngImagePlugin  # noqa: E402

ROOT           = Path(__file__).resolve().parent.parent
CONFIG         = "signoff/espyn.toml"
OUT            = Path("build/plots")
DOC            = Path("doc")
LAYOUT         = DOC / "espyn_ref_layout.png"
CORNERS        = ["tt", "slow", "fast", "slow_hot", "fast_cold"]
SOURCE         = "schematic, with the extracted reference"

TRIM_LOW_UA    = 9.8
TRIM_HIGH_UA   = 10.2
NOISE_LIMIT_NV = 5.0
LNA_UNITS      = 50 * 0.6
RAMPS          = ["1u", "1m"]

FIGURE_SIZE    = (8.0, 5.0)
DPI            = 100


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
class Run:
    """One signoff sim call and the run folders that it leaves."""

    def __init__(self, name, benches, corners, extra=()):
        self.name = name
        self.benches = benches
        self.corners = corners
        self.out = OUT / name
        self.arguments = ["signoff", "sim", CONFIG, *benches,
                          "--corner", ",".join(corners), *extra]

    @property
    def command(self):
        return " ".join(self.arguments)

    def run(self, cores):
        started = time.monotonic()
        print(f"plots: {self.command}", flush=True)
        (ROOT / OUT / f"{self.name}.commit").write_text(commit() + "\n")
        log = ROOT / OUT / f"{self.name}.log"
        with open(log, "w") as stream:
            result = subprocess.run(
                [*self.arguments, "-j", str(cores), "--out", str(self.out)],
                cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise PlotError(f"'{self.command}' exited with {result.returncode}, "
                            f"see {log}")
        print(f"plots: {self.name} done in {time.monotonic() - started:.0f} s", flush=True)

    def folders(self, bench, corner):
        """Run folders of one bench at one corner, one for each 'at' case."""
        base = ROOT / self.out / "spec" / bench
        found = sorted(path for path in base.glob(f"{corner}*")
                       if path.is_dir() and corner_of(path.name) == corner)
        if not found:
            raise PlotError(f"no run folder for {bench} at {corner} under {base}")
        return found

    def folder(self, bench, corner):
        found = self.folders(bench, corner)
        if len(found) != 1:
            names = ", ".join(path.name for path in found)
            raise PlotError(f"expected one run folder for {bench} at {corner}, found {names}")
        return found[0]

    def caption(self, corners):
        stamp = ROOT / OUT / f"{self.name}.commit"
        if not stamp.is_file():
            raise PlotError(f"missing {stamp}, so the commit of the {self.name} runs is unknown")
        return (f"Made by tools/plots.py from {self.command}\n"
                f"{corners}, {SOURCE}, commit {stamp.read_text().strip()}")


def corner_of(folder):
    """Corner of a run folder named CORNER or CORNER_NAME_VALUE."""
    named = [corner for corner in CORNERS
             if folder == corner or folder.startswith(corner + "_")]
    return max(named, key=len) if named else None


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise PlotError("git rev-parse failed: " + head.stderr.strip())
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", ".",
                              ":(exclude)doc/*.png"], cwd=ROOT)
    return head.stdout.strip() + ("-dirty" if changed.returncode != 0 else "")


# ----------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------
def read_table(path, columns, rows_at_least):
    """Read '# key value' lines and a numeric table whose columns are named."""
    if not path.is_file():
        raise PlotError(f"missing data file {path}")
    meta = {}
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            key, _, value = line[1:].strip().partition(" ")
            meta[key] = value.strip()
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a row of numbers: {line!r}")
        if len(row) != len(columns):
            raise PlotError(f"{path}:{number}: {len(row)} fields, expected {len(columns)}")
        rows.append(row)
    if meta.get("columns", "").split() != columns:
        raise PlotError(f"{path}: columns {meta.get('columns')!r}, expected {' '.join(columns)!r}")
    if len(rows) < rows_at_least:
        raise PlotError(f"{path}: {len(rows)} rows, expected at least {rows_at_least}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: values that are not finite")
    return meta, {name: table[:, index] for index, name in enumerate(columns)}


def meta_number(meta, key, path):
    try:
        return float(meta[key])
    except (KeyError, ValueError):
        raise PlotError(f"{path}: no number for '{key}'")


def read_code_points(path):
    """Reference current in uA for each trim code, from the code_point lines."""
    if not path.is_file():
        raise PlotError(f"missing trim log {path}")
    points = {}
    for line in path.read_text().splitlines():
        if not line.startswith("code_point"):
            continue
        match = re.fullmatch(r"code_point\s+(\d+)\s+(\S+)", line.strip())
        if not match:
            raise PlotError(f"{path}: garbled line {line!r}")
        code = int(match.group(1))
        try:
            current = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}: garbled line {line!r}")
        if code in points:
            raise PlotError(f"{path}: code {code} given twice")
        points[code] = 1e6 * current
    if sorted(points) != list(range(32)):
        raise PlotError(f"{path}: codes {sorted(points)}, expected 0 to 31")
    values = np.array([points[code] for code in range(32)])
    if not np.all(np.isfinite(values)) or values.min() < 1 or values.max() > 100:
        raise PlotError(f"{path}: reference currents outside 1 to 100 uA")
    return values


# ----------------------------------------------------------------------
# Figure helpers
# ----------------------------------------------------------------------
def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)
    return figure, axes


def save(figure, name, caption):
    figure.text(0.01, 0.01, caption, fontsize=6.5, color="0.35", ha="left", va="bottom",
                linespacing=1.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # A 256-colour palette keeps each picture to a few tens of kB.
    picture = PIL.Image.open(buffer).convert("RGB").quantize(colors=256)
    return DOC / name, picture


def write(pictures):
    information = PIL.PngImagePlugin.PngInfo()
    information.add_text("Software", "tools/plots.py")
    for path, picture in pictures:
        picture.save(ROOT / path, optimize=True, pnginfo=information)


# ----------------------------------------------------------------------
# LNA current against width code
# ----------------------------------------------------------------------
def plot_lna(run):
    folder = run.folder("lna", "tt")
    path = folder / "lna_points.dat"
    _, data = read_table(path, ["width", "current", "ilna", "iref"], 112)
    keys = set(zip(data["width"].astype(int), data["current"].astype(int)))
    expected = {(width, current) for width in range(16) for current in range(1, 8)}
    if keys != expected or len(data["width"]) != len(expected):
        raise PlotError(f"{path}: not exactly one point for each width 0..15 and current 1..7")

    figure, (axes, below) = new_figure(2, 1, sharex=True,
                                       gridspec_kw={"height_ratios": [3, 1.2]})
    colors = plt.cm.viridis(np.linspace(0, 0.9, 7))
    for current, color in zip(range(1, 8), colors):
        chosen = data["current"] == current
        order = np.argsort(data["width"][chosen])
        width = data["width"][chosen][order]
        measured = 1e3 * data["ilna"][chosen][order]
        programmed = 1e3 * LNA_UNITS * current * data["iref"][chosen][order]
        axes.plot(width, measured, "o-", color=color, markersize=3.5, label=f"CUR {current}")
        axes.plot(width, programmed, "--", color=color, linewidth=0.9)
        below.plot(width, 100 * (measured / programmed - 1), "o-", color=color,
                   markersize=2.5, linewidth=0.9)
    iref = 1e6 * data["iref"].mean()
    axes.plot([], [], "k--", linewidth=0.9,
              label=f"50 x 0.6 x CUR x IREF\n(IREF {iref:.2f} uA)")
    axes.set_ylabel("LNA current (mA)")
    axes.set_ylim(0, None)
    axes.set_title("LNA bias current against width code, tt, 1.80 V, 27 C, TRIM 16")
    axes.grid(alpha=0.3)
    axes.legend(loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=8)
    below.set_xlabel("WIDTH code")
    below.set_ylabel("Error (%)")
    below.set_xticks(range(16))
    below.set_xlim(-0.5, 15.5)
    below.grid(alpha=0.3)
    return save(figure, "espyn_lna_current.png", run.caption("Corner tt"))


# ----------------------------------------------------------------------
# Trim transfer
# ----------------------------------------------------------------------
def plot_trim(run):
    figure, axes = new_figure()
    codes = np.arange(32)
    for corner in run.corners:
        values = read_code_points(run.folder("trim", corner) / "trim_measure.log")
        axes.plot(codes, values, "o-", markersize=3, label=corner)
    axes.axhspan(TRIM_LOW_UA, TRIM_HIGH_UA, color="tab:green", alpha=0.15,
                 label=f"{TRIM_LOW_UA} to {TRIM_HIGH_UA} uA")
    for limit in (TRIM_LOW_UA, TRIM_HIGH_UA):
        axes.axhline(limit, color="tab:green", linewidth=0.8)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("Reference current (uA)")
    axes.set_xticks(range(0, 32, 2))
    axes.set_xlim(-0.5, 31.5)
    axes.set_title("Reference trim transfer at 27 C and 1.80 V, process and passives of each corner")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=2)
    corners = "Corners " + ", ".join(run.corners) + " at 27 C and 1.80 V"
    return save(figure, "espyn_trim.png", run.caption(corners))


# ----------------------------------------------------------------------
# Loop gain at the lowest margin
# ----------------------------------------------------------------------
def plot_loop(run):
    # the three passes: TEST = 00, TEST = 10, and TEST = 00 with the
    # settling window held open
    passes = {"0": "TEST 00", "2": "TEST 10", "window": "TEST 00, window open"}
    worst = None
    for corner in run.corners:
        for label in passes:
            path = run.folder("loop", corner) / f"loop_test{label}.dat"
            meta, data = read_table(path, ["frequency", "magnitude", "phase"], 50)
            if meta.get("test") != label:
                raise PlotError(f"{path}: labelled test {meta.get('test')!r}, not {label!r}")
            margin = meta_number(meta, "margin", path)
            if worst is None or margin < worst[1]:
                worst = (corner, margin, meta, data, path, label)
    corner, margin, meta, data, path, label = worst
    width = int(meta_number(meta, "width", path))
    current = int(meta_number(meta, "current", path))

    frequency = data["frequency"]
    gain_db = 20 * np.log10(data["magnitude"])
    phase = data["phase"]
    crossings = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if len(crossings) == 0:
        raise PlotError(f"{path}: loop gain never crosses 0 dB")

    figure, (top, bottom) = new_figure(2, 1, sharex=True)
    top.semilogx(frequency, gain_db, color="tab:blue")
    top.axhline(0, color="0.5", linewidth=0.8)
    top.set_ylabel("Loop gain (dB)")
    top.grid(alpha=0.3, which="both")
    bottom.semilogx(frequency, phase, color="tab:red")
    bottom.axhline(-180, color="0.5", linewidth=0.8)
    bottom.set_ylabel("Loop phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.grid(alpha=0.3, which="both")
    for index in crossings:
        share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        unity = math.exp(math.log(frequency[index])
                         + share * math.log(frequency[index + 1] / frequency[index]))
        for axes in (top, bottom):
            axes.axvline(unity, color="0.3", linestyle=":", linewidth=0.9)
    bottom.annotate(f"phase margin {margin:.1f} deg", xy=(unity, -180 + margin),
                    xytext=(10, 10), textcoords="offset points", fontsize=8)
    top.set_title(f"Replica loop at {passes[label]}, WIDTH {width}, CUR {current} "
                  f"(lowest margin), {corner}")
    return save(figure, "espyn_loop.png", run.caption(f"Corner {corner}"))


# ----------------------------------------------------------------------
# Start-up after the supply ramps
# ----------------------------------------------------------------------
def plot_startup(run):
    folders = run.folders("startup", "tt")
    curves = []
    for ramp in RAMPS:
        matching = [path for path in folders if path.name.endswith(ramp)]
        if len(matching) != 1:
            raise PlotError(f"no single startup run folder for the {ramp} ramp in "
                            + ", ".join(path.name for path in folders))
        path = matching[0] / "startup_curve.dat"
        meta, data = read_table(path, ["time", "ilna", "vdd"], 1000)
        curves.append((ramp, meta_number(meta, "programmed", path),
                       meta_number(meta, "ramp", path), data))

    figure, panels = new_figure(1, 2)
    for axes, (ramp, programmed, ramp_time, data) in zip(panels, curves):
        scale, unit = (1e6, "us") if ramp_time < 1e-4 else (1e3, "ms")
        shown = data["time"] <= ramp_time + 60e-6 if ramp_time < 1e-4 else data["time"] >= 0
        moment = scale * data["time"][shown]
        axes.plot(moment, 1e3 * data["ilna"][shown], color="tab:blue", label="LNA current")
        axes.axhline(1e3 * programmed, color="tab:blue", linestyle="--", linewidth=0.8,
                     label="programmed")
        axes.axvline(scale * (ramp_time + 50e-6), color="0.4", linestyle=":", linewidth=0.9,
                     label="ramp end + 50 us")
        axes.set_xlabel(f"Time ({unit})")
        axes.set_ylabel("LNA current (mA)")
        current = 1e3 * data["ilna"][shown]
        peak = int(np.argmax(current))
        axes.set_ylim(0, 1.15 * max(current[peak], 1e3 * programmed))
        if current[peak] > 1.05e3 * programmed:
            axes.annotate(f"peak {current[peak]:.2f} mA at VDD {data['vdd'][shown][peak]:.2f} V",
                          xy=(moment[peak], current[peak]), xytext=(8, -4),
                          textcoords="offset points", fontsize=7, va="top")
        axes.grid(alpha=0.3)
        supply = axes.twinx()
        supply.plot(moment, data["vdd"][shown], color="tab:orange", label="VDD")
        supply.set_ylabel("VDD (V)")
        supply.set_ylim(0, 2.2)
        axes.set_title(f"{ramp}s supply ramp", fontsize=10)
        lines = axes.get_legend_handles_labels()
        more = supply.get_legend_handles_labels()
        axes.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="center right")
    figure.suptitle("Start-up at tt, WIDTH 15, CUR 7, TRIM 16", fontsize=11)
    return save(figure, "espyn_startup.png", run.caption("Corner tt"))


# ----------------------------------------------------------------------
# Code steps
# ----------------------------------------------------------------------
def plot_steps(run):
    path = run.folder("function", "tt") / "function_curve.dat"
    _, data = read_table(path, ["time", "ilna", "iref", "width", "current"], 1000)
    moment = 1e6 * data["time"]
    programmed = 1e3 * LNA_UNITS * data["current"] * data["iref"]

    figure, (top, bottom) = new_figure(2, 1, sharex=True,
                                       gridspec_kw={"height_ratios": [3, 1]})
    top.plot(moment, 1e3 * data["ilna"], color="tab:blue", linewidth=0.9, label="LNA current")
    top.plot(moment, programmed, color="k", linestyle="--", linewidth=0.8,
             label="50 x 0.6 x CUR x IREF")
    top.set_ylabel("LNA current (mA)")
    top.set_ylim(0, None)
    top.grid(alpha=0.3)
    top.legend(fontsize=8, loc="upper right")
    top.set_title("LNA current through the width and current code steps, tt, TRIM 16")
    bottom.step(moment, data["width"], where="post", color="tab:green", label="WIDTH")
    bottom.step(moment, data["current"], where="post", color="tab:purple", label="CUR")
    bottom.set_ylabel("Code")
    bottom.set_xlabel("Time (us)")
    bottom.set_yticks([0, 5, 10, 15])
    bottom.grid(alpha=0.3)
    bottom.legend(fontsize=7, loc="upper left", ncol=2)
    return save(figure, "espyn_code_steps.png", run.caption("Corner tt"))


# ----------------------------------------------------------------------
# RF_BIAS noise
# ----------------------------------------------------------------------
def plot_noise(run):
    path = run.folder("noise", "tt") / "noise_worst.dat"
    meta, data = read_table(path, ["frequency", "rest", "total"], 5)
    width = int(meta_number(meta, "width", path))
    current = int(meta_number(meta, "current", path))

    figure, axes = new_figure()
    megahertz = 1e-6 * data["frequency"]
    axes.semilogx(megahertz, 1e9 * data["rest"], "o-", color="tab:blue",
                  markersize=3.5, label="from RF_BIAS (total less the LNA's own sources)")
    axes.semilogx(megahertz, 1e9 * data["total"], "s-", color="0.55",
                  markersize=3, label="total at the LNA gate")
    axes.axhline(NOISE_LIMIT_NV, color="tab:red", linestyle="--", linewidth=0.9,
                 label=f"stretch limit {NOISE_LIMIT_NV:g} nV/rtHz")
    axes.set_xticks([1, 2, 3, 4, 5])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Noise density (nV/rtHz)")
    axes.set_ylim(0, None)
    axes.grid(alpha=0.3, which="both")
    axes.set_title(f"RF_BIAS noise at the LNA gate, WIDTH {width}, CUR {current} "
                   "(worst code), tt")
    axes.legend(fontsize=8)
    return save(figure, "espyn_noise.png", run.caption("Corner tt"))


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from bench runs.")
    parser.add_argument("-j", dest="cores", type=int, default=2, choices=[1, 2],
                        help="cores for each signoff sim call")
    parser.add_argument("--reuse", action="store_true",
                        help="draw from the run folders under build/plots without running")
    parser.add_argument("--loop-corners", default=",".join(CORNERS),
                        help="corners searched for the lowest loop margin")
    arguments = parser.parse_args()

    loop_corners = arguments.loop_corners.split(",")
    unknown = set(loop_corners) - set(CORNERS)
    if unknown:
        raise PlotError(f"unknown corners {', '.join(sorted(unknown))}")

    typical = Run("typical", ["lna", "startup", "function", "noise"], ["tt"])
    trim = Run("trim", ["trim"], CORNERS, ["--at", "temp=27", "--at", "vdd=1.8", "--samples", "0"])
    loop = Run("loop", ["loop"], loop_corners)

    if not (ROOT / LAYOUT).is_file():
        raise PlotError(f"missing {LAYOUT}, run make layout")
    started = time.monotonic()
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    if not arguments.reuse:
        for run in (typical, trim, loop):
            run.run(arguments.cores)

    # every plot is drawn before any is written
    pictures = [plot_lna(typical), plot_trim(trim), plot_loop(loop),
                plot_startup(typical), plot_steps(typical), plot_noise(typical)]
    write(pictures)
    print(f"plots: made in {time.monotonic() - started:.0f} s")
    for path, _ in pictures:
        print(f"  {path}")
    print(f"  {LAYOUT} (make layout)")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
