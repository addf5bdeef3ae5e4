"""Held tip over a large population of mismatch seeds, outside CI.

Run as `python3 tools/population.py LABEL [--cores N]`. It runs the tip bench of
signoff/sync_clamp.toml by `signoff sim ... --samples 100` at ss_cold and ff_hot and writes
doc/population-LABEL.md.
"""

import argparse
import math
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from clamp import measure
from clamp.measure import MeasurementError

CONFIG = "signoff/sync_clamp.toml"
BENCH = "tip"
CORNERS = ["ss_cold", "ff_hot"]
SAMPLES = 100
FIGURES = [("error_mv", "Held differential tip against the target", 5.0),
           ("cm_error_mv", "Common mode at the tip against VCM", 25.0)]

# the share of parts that the tolerance bound covers, 3 sigma of a normal population one-sided,
# and the confidence of that bound and of the interval of sigma
COVERAGE = 0.99865
CONFIDENCE = 0.95


@dataclass
class Summary:
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float
    sigma_low: float
    sigma_high: float
    k: float

    @property
    def low3(self):
        return self.mean - 3 * self.sigma

    @property
    def high3(self):
        return self.mean + 3 * self.sigma

    @property
    def bound_low(self):
        return self.mean - self.k * self.sigma

    @property
    def bound_high(self):
        return self.mean + self.k * self.sigma

    @property
    def worst_bound(self):
        """The one-sided bound farther from zero, as a signed value."""
        return max((self.bound_low, self.bound_high), key=abs)


def chi2_quantile(p, dof):
    """Quantile of the chi-square distribution, by the Wilson-Hilferty approximation, which is
    within 0.1% of the exact value for 99 degrees of freedom."""
    z = statistics.NormalDist().inv_cdf(p)
    h = 2 / (9 * dof)
    return dof * (1 - h + z * math.sqrt(h)) ** 3


def tolerance_factor(count, coverage=COVERAGE, confidence=CONFIDENCE):
    """k of a one-sided normal tolerance bound mean + k s that covers the share coverage of the
    population with the given confidence (Natrella's approximation)."""
    if count < 3:
        raise MeasurementError(f"{count} samples are too few for a tolerance bound")
    z_p = statistics.NormalDist().inv_cdf(coverage)
    z_g = statistics.NormalDist().inv_cdf(confidence)
    a = 1 - z_g ** 2 / (2 * (count - 1))
    b = z_p ** 2 - z_g ** 2 / count
    return (z_p + math.sqrt(z_p ** 2 - a * b)) / a


def summarize(values):
    values = list(values)
    if len(values) < 3:
        raise MeasurementError(f"{len(values)} samples are too few")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a sample is not finite")
    count = len(values)
    sigma = statistics.stdev(values)
    dof = count - 1
    tail = (1 - CONFIDENCE) / 2
    return Summary(count, statistics.fmean(values), sigma, min(values), max(values),
                   sigma * math.sqrt(dof / chi2_quantile(1 - tail, dof)),
                   sigma * math.sqrt(dof / chi2_quantile(tail, dof)),
                   tolerance_factor(count))


def sample_folders(spec, corner, count):
    folders = [spec / BENCH / f"{corner}_sample_{seed}" for seed in range(1, count + 1)]
    missing = [folder.name for folder in folders if not folder.is_dir()]
    if missing:
        raise MeasurementError(f"{corner}: no run folder {missing[0]}" +
                               (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return folders


def read_samples(spec, corner, count):
    """Figures of every sample of one corner, and the cells simulated from their layouts."""
    values = {name: [] for name, _, _ in FIGURES}
    extracted = None
    for folder in sample_folders(spec, corner, count):
        post = folder / "post.log"
        if not post.is_file():
            raise MeasurementError(f"{post}: no such file")
        found = measure.printed_figures(post.read_text(), list(values))
        for name in values:
            values[name].append(found[name])
        cells = measure.extracted_cells(folder)
        if extracted is not None and cells != extracted:
            raise MeasurementError(f"{folder.name} simulated other cells from their layouts")
        extracted = cells
    return values, extracted


def netlist_text(extracted):
    if not extracted:
        return "every cell from its schematic"
    return f"{', '.join(sorted(extracted))} extracted, the other cells from their schematics"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise MeasurementError("git gave no HEAD")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True).stdout
    changed = [line[3:] for line in status.splitlines() if line[3:]]
    return head.stdout.strip() + (f", with uncommitted changes to {', '.join(changed)}" if changed else "")


def document(label, command, source, results):
    lines = [f"# Held tip over {SAMPLES} seeds: {label}", "",
             f"Generated by `{command}` (tools/population.py) on commit {source}. Edit the script, not this file.", "",
             f"Each corner ran the tip bench once for each of the mismatch seeds 1 to {SAMPLES}. "
             "σ is the sample standard deviation. Its interval has 95% confidence. The tolerance bounds are "
             "one-sided normal bounds, mean less and plus k σ, that each cover 99.87% of parts with 95% "
             "confidence (Natrella's k).", ""]
    for name, title, limit in FIGURES:
        lines += [f"## {title} ({name})", "",
                  "| Corner | Netlist | Samples | Mean (mV) | σ (mV) | σ, 95% interval (mV) | "
                  "Least, greatest (mV) | Mean ± 3σ (mV) | k | Tolerance bounds (mV) | "
                  f"Within ±{limit:g} mV |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for corner, (summaries, extracted) in results.items():
            s = summaries[name]
            within = "yes" if abs(s.worst_bound) <= limit else "no"
            lines.append(f"| {corner} | {netlist_text(extracted)} | {s.count} | {s.mean:.3f} | {s.sigma:.3f} | "
                         f"{s.sigma_low:.3f} to {s.sigma_high:.3f} | {s.least:.3f}, {s.greatest:.3f} | "
                         f"{s.low3:.3f}, {s.high3:.3f} | {s.k:.3f} | {s.bound_low:.3f}, {s.bound_high:.3f} | "
                         f"{within} |")
        lines.append("")
    return "\n".join(lines)


def run_corner(corner, out, cores):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(SAMPLES),
               "-j", str(cores), "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{corner}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"{corner}: signoff sim exited with {done.returncode}")
    values, extracted = read_samples(out / "spec", corner, SAMPLES)
    return {name: summarize(column) for name, column in values.items()}, extracted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/population.py")
    parser.add_argument("label", help="names the table, doc/population-LABEL.md")
    parser.add_argument("--cores", type=int, default=4, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    started = time.monotonic()
    out = ROOT / "build" / "population"
    try:
        source = commit()
        results = {corner: run_corner(corner, out / corner, args.cores) for corner in CORNERS}
    except MeasurementError as error:
        print(f"population: {error}", file=sys.stderr)
        return 1
    target = ROOT / "doc" / f"population-{args.label}.md"
    target.write_text(document(args.label, f"make population POPULATION={args.label}", source, results))
    print(f"{target.relative_to(ROOT)} written in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
