"""Plots of the datasheet's main curves from the runs that `make plots` leaves in build/plots.

Run as `python3 tools/plots.py NAME ...`; each plot is written to doc/plots/NAME.png.
"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.ticker
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from clamp import measure, post
from clamp.measure import MeasurementError

RUNS = ROOT / "build" / "plots"
PLOTS = ROOT / "doc" / "plots"
LIMITS = ROOT / "signoff" / "sync_clamp.limits.toml"
CORE = ("coupling_cap", "clamp_switch", "clamp_ota", "clamp_cmfb")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
LARGEST_PNG = 100_000

# line period of the benches' video source
LINE = 63.5e-6


# run folders and their source

def folders(run, bench):
    """(corner, condition, folder) of every run of one bench in one signoff sim under build/plots."""
    spec = RUNS / run / "spec" / bench
    found = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not found:
        raise MeasurementError(f"{spec}: no run folder; make plots runs the benches")
    named = []
    for folder in found:
        corner = next((name for name in COLOURS if folder.name == name or folder.name.startswith(name + "_")), None)
        if corner is None:
            raise MeasurementError(f"{folder}: no sign-off corner in the folder's name")
        named.append((corner, folder.name[len(corner) + 1:], folder))
    return sorted(named, key=lambda run: (list(COLOURS).index(run[0]), run[1]))


def one_each(named):
    corners = [corner for corner, _, _ in named]
    if len(set(corners)) != len(corners):
        raise MeasurementError(f"{named[0][2].parent}: more than one run at a corner")
    return named


def netlist(paths):
    """'core extracted' when every run simulated the four core cells from their layouts, 'schematic' when none did."""
    kinds = set()
    for path in paths:
        extracted = measure.extracted_cells(path)
        if extracted == set(CORE):
            kinds.add("core extracted")
        elif not extracted:
            kinds.add("schematic")
        else:
            raise MeasurementError(f"{path / 'cells.spice'}: only {', '.join(sorted(extracted))} of the core extracted")
    if len(kinds) != 1:
        raise MeasurementError("the runs of one plot mix the extracted core and its schematics")
    return kinds.pop()


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"git rev-parse: {done.stderr.strip()}")
    return done.stdout.strip()


def source(run, bench):
    """Caption line of one run: its command, corners, commit and netlist."""
    path = RUNS / f"{run}.command"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; make plots writes it after the run")
    named = folders(run, bench)
    corners = ", ".join(dict.fromkeys(corner for corner, _, _ in named))
    return (f"{path.read_text().strip()}\ncorners {corners}, commit {commit()}, "
            f"{netlist([folder for _, _, folder in named])}")


def limit(row, key):
    rows = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    return rows[row][key]


def symlog(axes):
    axes.set_yscale("symlog", linthresh=10)
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))


def save(figure, name, captions):
    figure.text(0.01, 0.01, "\n".join(captions), fontsize=6, color="0.35", va="bottom", family="monospace")
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / f"{name}.png"
    figure.savefig(path, dpi=90)
    plt.close(figure)
    if path.stat().st_size > LARGEST_PNG:
        raise MeasurementError(f"{path}: {path.stat().st_size} bytes, more than {LARGEST_PNG}")
    print(f"{path} written")


# measurements

def held_tips(folder, bench):
    """Line numbers from 1, the held differential tip of each measurable line in V, and the target."""
    run = post.Run(measure.read_table(folder / f"{bench}.txt", post.COLUMNS))
    flat = post.FLAT[bench]
    lines = run.measurable_lines(flat)
    if not lines or lines[0] != 0:
        raise MeasurementError(f"{folder}: the first line cannot be measured")
    return np.array(lines) + 1, np.array([run.held(i, flat).tip for i in lines]), run.target


def phase_margin(frequency, gain_db, phase_deg):
    """Crossover and phase margin at the loop gain's first fall through 0 dB, interpolated linearly in
    frequency as ngspice's meas does."""
    falls = measure.crossings(frequency, gain_db, 0.0, "fall")
    if not len(falls):
        raise MeasurementError("the loop gain never falls through 0 dB")
    return falls[0], 180.0 + np.interp(falls[0], frequency, phase_deg)


def loop_table(folder):
    return measure.read_table(folder / "loop.txt", ["dm_db", "dm_phase_deg", "cm_db", "cm_phase_deg"],
                              scale="frequency")


# plots

def lockin():
    band = limit("lockin_settle", "max")
    figure, axes = plt.subplots(figsize=(7.6, 4.0))
    for corner, _, folder in one_each(folders("lockin", "lockin")):
        lines, tips, target = held_tips(folder, "lockin")
        error = (tips - target) * 1e3
        axes.plot(lines, error, "o-", color=COLOURS[corner], label=corner)
        axes.fill_between([3, lines[-1]], error[-1] - band, error[-1] + band, color=COLOURS[corner], alpha=0.12)
    symlog(axes)
    axes.set_xlabel("line after power-up")
    axes.set_ylabel("held tip against the target (mV)")
    axes.set_title(f"Lock-in from a full-white start, band of ±{band:g} mV about the final level", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.subplots_adjust(bottom=0.24)
    save(figure, "lockin", [source("lockin", "lockin")])


def recovery():
    band = limit("recovery", "max")
    step = post.RECOVERY_STEP / LINE
    figure, axes = plt.subplots(1, 2, figsize=(7.6, 3.8), sharey=True)
    for corner, condition, folder in folders("recovery", "recovery"):
        volts = float(condition.removeprefix("vstep_"))
        lines, tips, _ = held_tips(folder, "recovery")
        change = (tips - tips[0]) * 1e3
        panel = axes[0] if volts > 0 else axes[1]
        panel.plot(lines, change, "o-", color=COLOURS[corner], label=corner)
        panel.set_title(f"CVBS step of {volts:+g} V", fontsize=9)
    for panel in axes:
        panel.axvline(1 + step, color="0.5", linestyle=":")
        panel.axvspan(4, panel.get_xlim()[1], color="0.5", alpha=0.08)
        panel.axhspan(-band, band, color="0.5", alpha=0.15)
        symlog(panel)
        panel.set_xlabel("line, step at the dotted line")
        panel.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("held tip against the first line (mV)")
    axes[1].legend(fontsize=8)
    figure.subplots_adjust(bottom=0.26, wspace=0.08)
    save(figure, "recovery", [source("recovery", "recovery")])


def loop():
    figure, axes = plt.subplots(2, 2, figsize=(7.6, 5.6), sharex=True)
    for corner, _, folder in one_each(folders("loop", "loop")):
        table = loop_table(folder)
        frequency = table["frequency"]
        for column, (loop_name, title) in enumerate([("dm", "differential loop"), ("cm", "common-mode loop")]):
            gain, phase = table[f"{loop_name}_db"], table[f"{loop_name}_phase_deg"]
            crossover, margin = phase_margin(frequency, gain, phase)
            colour = COLOURS[corner]
            axes[0, column].semilogx(frequency, gain, color=colour, label=f"{corner}, {margin:.1f} deg")
            axes[0, column].plot(crossover, 0, "o", color=colour, markersize=4)
            axes[1, column].semilogx(frequency, phase, color=colour)
            axes[1, column].vlines(crossover, -180, margin - 180, color=colour, linewidth=2)
            axes[0, column].set_title(f"Keyed {title}", fontsize=9)
    for column in range(2):
        axes[0, column].axhline(0, color="0.5", linewidth=0.8)
        axes[1, column].axhline(-180, color="0.5", linewidth=0.8)
        axes[1, column].set_xlabel("frequency (Hz)")
        axes[0, column].legend(title="phase margin", fontsize=7, title_fontsize=7)
        for row in range(2):
            axes[row, column].grid(True, which="both", alpha=0.3)
    axes[0, 0].set_ylabel("broken-loop gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    figure.subplots_adjust(bottom=0.16, hspace=0.12)
    save(figure, "loop", [source("loop", "loop")])


def tip_figures(run):
    """(corner, supply, temperature, error_mv) of every tip run of one signoff sim, measured as the tip row does."""
    found = []
    for corner, _, folder in folders(run, "tip"):
        deck = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else ""
        temperature = re.search(r"(?m)^\.temp\s+(\S+)\s*$", deck)
        supply = re.search(r"(?m)^\.param vdd=(\S+)\s*$", deck)
        if not temperature or not supply:
            raise MeasurementError(f"{folder}: run.sp gives no temperature or no supply")
        found.append((corner, float(supply[1]), float(temperature[1]), post.figures("tip", folder)["error_mv"]))
    return found


def temperature():
    figure, axes = plt.subplots(figsize=(7.6, 4.0))
    sweep = sorted(tip_figures("tip_temperature"), key=lambda point: point[2])
    if len({(corner, supply) for corner, supply, _, _ in sweep}) != 1:
        raise MeasurementError("the temperature sweep is not at one corner and supply")
    axes.plot([point[2] for point in sweep], [point[3] for point in sweep], "o-", color=COLOURS[sweep[0][0]],
              label=f"{sweep[0][0]}, {sweep[0][1]:.1f} V")
    for corner, supply, degrees, error in tip_figures("tip_corners"):
        axes.plot(degrees, error, "s", color=COLOURS[corner], markersize=7, label=f"{corner}, {supply:.1f} V")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("held tip error, nominal (mV)")
    axes.set_title("Held differential tip against the target, without mismatch", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.subplots_adjust(bottom=0.3)
    save(figure, "temperature", [source("tip_temperature", "tip"), source("tip_corners", "tip")])


def inline_styles(svg):
    """The SVG with each CSS class of its layers written out as attributes of the elements."""
    classes = {}
    for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", svg):
        pairs = [declaration.split(":", 1) for declaration in body.split(";") if ":" in declaration]
        classes[name] = " ".join(f'{key.strip()}="{value.strip()}"' for key, value in pairs)
    missing = set(re.findall(r'class="(l\d+)"', svg)) - set(classes)
    if not classes or missing:
        raise MeasurementError(f"the SVG defines no style for layer {', '.join(sorted(missing)) or 'any'}")
    return re.sub(r'class="(l\d+)"', lambda match: classes[match[1]], svg)


def tool(command):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {done.returncode}: {(done.stderr or done.stdout).strip()}")


def schematics():
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    RUNS.mkdir(parents=True, exist_ok=True)
    PLOTS.mkdir(parents=True, exist_ok=True)
    for cell in CORE:
        svg, png = RUNS / f"{cell}.svg", PLOTS / f"schematic_{cell}.png"
        svg.unlink(missing_ok=True)
        tool(["xschem", "-x", "-q", "--tcl", "set dark_colorscheme 0", "--svg", "--plotfile", str(svg),
              "--rcfile", str(rcfile), f"xschem/{cell}.sch"])
        if not svg.is_file():
            raise MeasurementError(f"xschem wrote no {svg}")

        # ImageMagick's own SVG renderer stops drawing xschem's layer classes after a few hundred
        # elements ("vector graphics nested too deeply") and has no default font, so the classes
        # are written out as attributes and the font is named
        svg.write_text(inline_styles(svg.read_text()))
        tool(["convert", "-font", "DejaVu-Sans", "-density", "200", str(svg), "-trim", "+repage",
              "-bordercolor", "white", "-border", "12", "-gravity", "SouthWest", "-splice", "0x18",
              "-pointsize", "5", "-fill", "gray35", "-annotate", "+12+4", f"xschem/{cell}.sch, commit {commit()}",
              "-colors", "64", f"PNG8:{png}"])
        if not 0 < png.stat().st_size <= LARGEST_PNG:
            raise MeasurementError(f"{png}: {png.stat().st_size} bytes, more than {LARGEST_PNG}")
        print(f"{png} written")


PLOTTERS = {"lockin": lockin, "recovery": recovery, "loop": loop, "temperature": temperature,
            "schematics": schematics}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or any(name not in PLOTTERS for name in argv):
        print(f"usage: python3 tools/plots.py {{{','.join(PLOTTERS)}}} ...", file=sys.stderr)
        return 2
    for name in argv:
        try:
            PLOTTERS[name]()
        except (MeasurementError, OSError, KeyError, ValueError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
