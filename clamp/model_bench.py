"""Block runs for the model's parameters at one corner, and the transistor tip run it is held to.

Run as `python3 -m clamp.model_bench` from the project's root, as signoff's command bench
`model` does. Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and runs in $SIGNOFF_DIR.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from clamp import measure, model, post
from clamp.measure import MeasurementError, printed_figures

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

# the tip run's stimulus (benches/tip.sp, benches/common/video.spice and fixture.spice)
TARGET = 0.85 - 1.35
PRESET = 0.05
SYNC_AMPLITUDE = 0.3
FLAT_STEP = 0.5
REFERENCE_RESISTANCE = 1e3

# the keyed core deck: key closed at 5 us and open at 12 us, CVBS on the porch at 14 us and on
# the flat at 17 us; the settling tail is fitted from 0.5 to 1.5 us after the key closes
CLOSE = 5e-6
OPEN = 12e-6
TAIL = (0.5e-6, 1.5e-6)
HELD = (12.5e-6, 13.9e-6)
PORCH = (15.5e-6, 16.9e-6)
FLAT = (18.5e-6, 19.9e-6)
OPENING = (-20e-9, 500e-9)

# levels of OUTP in a held line: the porch of the tip run, and a white line
PORCH_LEVEL = 0.85 + 0.86 * 0.3
WHITE_LEVEL = 0.85 + 0.86 * 1.0


class Workspace:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise MeasurementError(f"{path} is missing")
        # the kit's models need ngspice's hsa compatibility mode, which .spiceinit sets
        shutil.copy(ROOT / ".spiceinit", self.folder / ".spiceinit")

    def deck(self, source, name):
        """Writes a deck with the corner's header and the cells after its title line."""
        lines = Path(source).read_text().replace("$ROOT", str(ROOT)).splitlines()
        body = [lines[0],
                f".include {self.header}",
                f".include {self.netlist}",
                f".include {ROOT / 'spice' / 'clamp_core.spice'}",
                f".include {ROOT / 'spice' / 'sync_clamp.spice'}"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(body + lines[1:]) + "\n")
        return deck

    def simulate(self, source):
        """Runs one deck by ngspice and returns its log; a failed run raises."""
        name = Path(source).stem
        deck = self.deck(source, name)
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=out, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if result.returncode != 0:
            raise MeasurementError(f"{name}: ngspice exited with {result.returncode}, see {log}")
        for line in text.splitlines():
            if re.match(r"^\s*Error\b", line, re.IGNORECASE) or "aborted" in line:
                raise MeasurementError(f"{name}: {line.strip()}")
        return text

    def path(self, name):
        return self.folder / name


def tail_time_constant(t, d, close, tail):
    """Time constant of the settling tail, from a straight-line fit of log |D - D_settled|.

    D_settled is D at the end of the run, which must be long enough for the loop to settle.
    """
    settled = d[-1]
    inside = (t >= close + tail[0]) & (t <= close + tail[1])
    if np.count_nonzero(inside) < 5:
        raise MeasurementError("too few points in the settling tail")
    distance = d[inside] - settled
    if not (np.all(distance > 0) or np.all(distance < 0)):
        raise MeasurementError("D crosses its settled value in the tail")
    slope, _ = np.polyfit(t[inside], np.log(np.abs(distance)), 1)
    if slope >= 0:
        raise MeasurementError("D does not settle in the tail")
    return -1 / slope


def opening_charge(t, current, opening):
    """Charge into a node through an ammeter whose current flows out of it, over the opening."""
    inside = (t >= opening[0]) & (t <= opening[1])
    if np.count_nonzero(inside) < 5:
        raise MeasurementError("too few points over the key's opening")
    return -np.trapezoid(current[inside], t[inside])


def coupling_gains(t, d, cvbs, held, porch, flat):
    """D's gain from CVBS from the held tip to the porch, and from the porch to the flat."""
    levels = [measure.window_mean(t, d, *window) for window in (held, porch, flat)]
    inputs = [measure.window_mean(t, cvbs, *window) for window in (held, porch, flat)]
    steps = np.diff(inputs)
    if np.any(steps < 0.1):
        raise MeasurementError("CVBS does not rise by 0.1 V from the tip to the porch and the flat")
    return (levels[1] - levels[0]) / steps[0], (levels[2] - levels[1]) / steps[1]


def current_at(level, levels, currents):
    if not levels[0] <= level <= levels[-1]:
        raise MeasurementError(f"{level:.3f} V lies outside the swept levels")
    return float(np.interp(level, levels, currents))


def noise_floor(path):
    """The rms noise of a .noise run as its spectrum gives it, the rms of its sources whose
    density is finite, and the estimate, each integrated over the run's band, with the names of
    the sources that are not finite everywhere.

    The table holds the output spectrum and every source's density in V/sqrt(Hz), each device's
    total beside its parts. ngspice writes nan for a source whose thermal density is negative,
    as a fully-on nfet_g5v0d10v5 has, and keeps that source with its sign in the spectrum, which
    then lies below its finite sources, or is nan where the sum is negative. The estimate takes
    at each frequency the larger of the spectrum and the finite sources, so a negative density
    cannot lower it.
    """
    header, data = measure.read_columns(path, allow_nan=True)
    if not header or header[0] != "frequency" or "onoise_spectrum" not in header:
        raise MeasurementError(f"{path}: no frequency or no onoise_spectrum column")
    frequency, spectrum = data[:, 0], data[:, header.index("onoise_spectrum")]
    if not np.all(np.diff(frequency) > 0):
        raise MeasurementError(f"{path}: the frequency does not rise")

    # a device's total is the parent of its parts (NAME.id, NAME_thermal), so only leaves count
    sources = [name for name in header if name.startswith("onoise") and name != "onoise_spectrum"]
    parents = {name.rsplit(sep, 1)[0] for name in sources for sep in "._"}
    leaves = [index for index, name in enumerate(header) if name in sources and name not in parents]
    if not leaves:
        raise MeasurementError(f"{path}: no noise sources")
    densities = data[:, leaves]
    skipped = [header[index] for index, column in zip(leaves, densities.T) if not np.all(np.isfinite(column))]
    finite = np.where(np.isfinite(densities), densities ** 2, 0.0).sum(axis=1)
    given = np.where(np.isfinite(spectrum), spectrum ** 2, 0.0)
    rms = [float(np.sqrt(np.trapezoid(density, frequency))) for density in (given, finite, np.maximum(given, finite))]
    return (*rms, skipped)


def block_parameters(space):
    """Runs the block decks and gathers the model's parameters."""
    balance = printed_figures(space.simulate(DECKS / "ota.sp"), ["y_balance_v", "gain_balance", "gain_hold"])
    loop = printed_figures(space.simulate(DECKS / "ota_loop.sp"), ["gain_loop"])
    autozero = printed_figures(space.simulate(DECKS / "autozero.sp"), ["step_p_v", "step_n_v", "shift_v"])
    key = printed_figures(space.simulate(DECKS / "key.sp"), ["window_s"])
    node = printed_figures(space.simulate(DECKS / "node.sp"), ["cap_p_f", "cap_n_f"])
    hold = printed_figures(space.simulate(DECKS / "hold.sp"), ["ref_p_a", "ref_n_a"])
    space.simulate(DECKS / "noise.sp")
    _, _, noise, _ = noise_floor(space.path("noise.txt"))
    space.simulate(DECKS / "core.sp")

    sweep = measure.read_table(space.path("hold.txt"), ["into_p", "into_n"], scale="v-sweep")
    levels = sweep["v-sweep"]
    core = measure.read_table(space.path("core.txt"),
                              ["v(cvbs)", "d", "i(vqp)", "i(vqn)"])
    t, d = core["time"], core["d"]
    settled = t <= OPEN
    coupling_sync, coupling_flat = coupling_gains(t, d, core["v(cvbs)"], HELD, PORCH, FLAT)
    opening = (OPEN + OPENING[0], OPEN + OPENING[1])

    if balance["gain_balance"] <= 0 or balance["gain_hold"] <= 0:
        raise MeasurementError("the OTA's gain at balance, from its inputs or its hold capacitors, is not positive")
    # the key is taken to close on the sync's leading edge; the slicer's delay is left out
    key_end = key["window_s"]
    return model.Parameters(
        target=TARGET,
        gain=loop["gain_loop"],
        offset=balance["y_balance_v"] / balance["gain_balance"],
        reference_shift=REFERENCE_RESISTANCE * (hold["ref_p_a"] - hold["ref_n_a"]),
        start=PRESET,
        window=key["window_s"],
        tau=tail_time_constant(t[settled], d[settled], CLOSE, TAIL),
        charge_p=opening_charge(t, core["i(vqp)"], opening),
        charge_n=opening_charge(t, core["i(vqn)"], opening),
        cap_p=node["cap_p_f"],
        cap_n=node["cap_n_f"],
        leak_p=current_at(PORCH_LEVEL, levels, sweep["into_p"]),
        leak_n=current_at(1.35, levels, sweep["into_n"]),
        leak_white_p=current_at(WHITE_LEVEL, levels, sweep["into_p"]),
        leak_white_n=current_at(1.35, levels, sweep["into_n"]),
        coupling_sync=coupling_sync,
        coupling_flat=coupling_flat,
        sync_amplitude=SYNC_AMPLITUDE,
        hold=model.effective_hold(key_end, np.mean(post.PORCH), np.mean(post.FLAT["tip"]),
                                  SYNC_AMPLITUDE, FLAT_STEP),
        noise=noise,
        temperature=float(os.environ["SIGNOFF_TEMP"]) + 273.15,
        az_ratio=balance["gain_balance"] / balance["gain_hold"],
        az_step_p=autozero["step_p_v"],
        az_step_n=autozero["step_n_v"],
        az_shift=autozero["shift_v"],
    )


def transistor_tip(space):
    """Held tip error of the whole IP in the tip bench, in volts, as the clamp_error row reads it."""
    space.simulate(ROOT / "benches" / "tip.sp")
    return post.figures("tip", space.folder)["error_mv"] * 1e-3


def report(p, transistors):
    error = model.tip_error(p)
    lines = {
        "agreement_mv": abs(error - transistors) * 1e3,
        "error_mv": error * 1e3,
        "tip_error_mv": transistors * 1e3,
        "held_mv": model.held_error(p) * 1e3,
        "static_mv": model.static_error(p) * 1e3,
        "unzeroed_mv": model.unzeroed_error(p) * 1e3,
        "autozero_uv": model.autozero_residual(p) * 1e6,
        "settling_mv": model.settling(p) * 1e3,
        "injection_mv": model.injection(p) * 1e3,
        "coupling_mv": model.coupling(p) * 1e3,
        "leakage_mv": model.leakage(p) * 1e3,
        "droop_mv": model.droop(p) * 1e3,
        "noise_uv": p.noise * 1e6,
        "ktc_uv": model.ktc_noise(p) * 1e6,
        "gain": p.gain,
        "az_ratio": p.az_ratio,
        "az_step_p_uv": p.az_step_p * 1e6,
        "az_step_n_uv": p.az_step_n * 1e6,
        "az_shift_mv": p.az_shift * 1e3,
        "offset_uv": p.offset * 1e6,
        "reference_shift_uv": p.reference_shift * 1e6,
        "tau_ns": p.tau * 1e9,
        "window_ns": p.window * 1e9,
        "cap_p_pf": p.cap_p * 1e12,
        "cap_n_pf": p.cap_n * 1e12,
        "charge_p_fc": p.charge_p * 1e15,
        "charge_n_fc": p.charge_n * 1e15,
        "leak_p_pa": p.leak_p * 1e12,
        "leak_n_pa": p.leak_n * 1e12,
        "coupling_sync": p.coupling_sync,
        "coupling_flat": p.coupling_flat,
    }
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
               if name not in os.environ]
    if missing:
        print(f"model bench: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        space = Workspace(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                          os.environ["SIGNOFF_NETLIST"])
        parameters = block_parameters(space)
        transistors = transistor_tip(space)
    except (MeasurementError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    report(parameters, transistors)
    return 0


if __name__ == "__main__":
    sys.exit(main())
