"""Runs outside CI that close the corners, and the tables that they write.

`python3 tools/closure.py crossings` runs the block decks at the crossings of runs/crossings.toml
and judges them against the plan's budgets, takes the whole-IP rows' verdicts from `signoff run
runs/crossings.toml --only spec`, and writes doc/crossings.md. `python3 tools/closure.py robustness`
runs the video cases of runs/robustness.toml and writes doc/robustness.md.
"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|failed)(?:\s+(.*))?$")
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^Undefined parameter|could not find a valid modelname")
PARALLEL = 2
SIGNOFF_CORES = 6

# two lines of 63.5 us, the shortest line the specification allows
SECOND_SYNC = 127.0

# a block deck names the measures that may fail in a correct run on a line
# '* may_fail: NAME ...', as slice_under does for the rises of UNDER that it counts
MAY_FAIL = re.compile(r"(?m)^\*\s*may_fail:(.*)$")


class Fault(Exception):
    pass


@dataclass
class Limit:
    """A bound on a figure, from a locked or own row of the sign-off configuration or from a block budget."""

    source: str
    low: float = -math.inf
    high: float = math.inf
    stretch: bool = False

    def holds(self, value):
        return self.low <= value <= self.high

    def text(self):
        if self.low == -math.inf and self.high == math.inf:
            bound = "no bound"
        elif self.low == -self.high:
            bound = f"within ±{self.high:g}"
        elif self.low == -math.inf:
            bound = f"at most {self.high:g}"
        elif self.high == math.inf:
            bound = f"at least {self.low:g}"
        else:
            bound = f"{self.low:g} to {self.high:g}"
        return f"{bound} ({self.source}{', stretch' * self.stretch})"


@dataclass
class Check:
    """How one figure is shown and judged: its unit, a scale from the printed value, and its limits."""

    unit: str = ""
    scale: float = 1.0
    limits: list = field(default_factory=list)


@dataclass
class Result:
    bench: str
    corner: str
    condition: str = ""
    figures: dict = field(default_factory=dict)
    failed: list = field(default_factory=list)
    fault: str = ""
    log: str = ""

    @property
    def column(self):
        return f"{self.corner} {self.condition}".strip()


def budget(what, low=-math.inf, high=math.inf):
    return Limit(what, low, high)


def crossing_checks():
    """The plan's budgets at the crossings, bench by bench, in the order they are shown. The
    rows of the sign-off configuration are judged by `signoff run` itself."""
    return {
        "startup": {
            "ibias_ua": Check("uA", limits=[budget("bias_gen budget, 5 uA times 0.89 to 1.12", 4.45, 5.6)]),
            "idd_bias_ua": Check("uA", limits=[budget("bias_gen budget", high=15)]),
        },
        "core_op": {
            "d_error_mv": Check("mV", limits=[budget("error budget: finite gain, gm mismatch and reference loading",
                                                     -1.5, 1.5)]),
            "cm_error_mv": Check("mV", limits=[budget("clamp_cmfb budget, nominal", -10, 10)]),
            "idd_ota_ua": Check("uA", limits=[budget("clamp_ota budget", high=80)]),
            "idd_cmfb_ua": Check("uA", limits=[budget("clamp_cmfb budget", high=15)]),
            "saturation_tip_v": Check("V", limits=[budget("clamp_ota budget, sinks, cascodes and top sources", low=0.1)]),
            "saturation_white_v": Check("V", limits=[budget("clamp_ota budget, sinks, cascodes and top sources",
                                                            low=0.1)]),
            "saturation_step_v": Check("V", limits=[budget("clamp_ota budget, sinks, cascodes and top sources",
                                                           low=0.1)]),
        },
        "core_autozero": {
            "sigma_mv": Check("mV", limits=[budget("clamp_ota budget, offset on D after AZ, sigma", high=0.3)]),
            "oap_settle_mv": Check("mV", limits=[budget("clamp_ota budget, 8 us after AZ", high=0.1)]),
            "oan_settle_mv": Check("mV", limits=[budget("clamp_ota budget, 8 us after AZ", high=0.1)]),
            "idd_ota_ua": Check("uA", limits=[budget("clamp_ota budget", high=80)]),
        },
        "slice_filter": {
            "burst358_mv": Check("mV", limits=[budget("chroma_filter budget", low=30)]),
            "burst443_mv": Check("mV", limits=[budget("chroma_filter budget", low=30)]),
            "bluebar_mv": Check("mV", limits=[budget("chroma_filter budget", low=30)]),
        },
        "slice_slicer": {
            "slice_mv": Check("mV", limits=[budget("sync_slicer budget", 100, 160)]),
            "hysteresis_mv": Check("mV", limits=[budget("sync_slicer budget", 10, 30)]),
            "delay_on_ns": Check("ns", limits=[budget("sync_slicer budget", high=60)]),
            "delay_off_ns": Check("ns", limits=[budget("sync_slicer budget", high=60)]),
            "kick_mv": Check("mV", limits=[budget("sync_slicer budget", high=0.3)]),
            "idd_ua": Check("uA", limits=[budget("sync_slicer budget", high=15)]),
        },
        "slice_under": {
            "threshold_mv": Check("mV", limits=[budget("undershoot_detector budget", 30, 70)]),
            "hysteresis_mv": Check("mV"),
            "ramp_pulses": Check(limits=[budget("one UNDER pulse over the slow ramp, no chatter", 1, 1)]),
            "delay_ns": Check("ns", limits=[budget("undershoot_detector budget", high=300)]),
            "release_ns": Check("ns"),
            "idd_ua": Check("uA", limits=[budget("undershoot_detector budget", high=10)]),
        },
        "timing_key": {
            "power_up_key_us": Check("us"),
            "window_us": Check("us", limits=[budget("window span over the crossings", 1.0, 1.9)]),
            "window_eq_us": Check("us", limits=[budget("window span over the crossings", 1.0, 1.9)]),
            "window_pair_us": Check("us", limits=[budget("window span over the crossings", 1.0, 1.9)]),
            "window_watchdog_us": Check("us", limits=[budget("window span over the crossings", 1.0, 1.9)]),
            "watchdog_us": Check("us", limits=[budget("longer than a 64 us line, shorter than two 63.5 us lines",
                                                      64, SECOND_SYNC)]),
            "watchdog_margin_us": Check("us", limits=[budget("before the second missed sync", low=0)]),
            "window_glitch_us": Check("us", limits=[budget("window span over the crossings", 1.0, 1.9)]),
            "key_pulses": Check(limits=[budget("one KEY for each sync, undershoot and watchdog of the deck", 13, 13)]),
            "key_min_ns": Check("ns", limits=[budget("key_timing budget, no KEY shorter than 50 ns", low=50)]),
            "keyb_rise_ns": Check("ns", limits=[budget("key_timing budget, KEY to KEYB skew", -5, 5)]),
            "keyb_fall_ns": Check("ns", limits=[budget("key_timing budget, KEY to KEYB skew", -5, 5)]),
            "key_delay_ns": Check("ns"),
            "csync_delay_ns": Check("ns"),
            "az_line_end_us": Check("us", limits=[budget("key_timing budget, AZ ends after the KEY rise", 12, 22)]),
            "az_under_end_us": Check("us", limits=[budget("key_timing budget, AZ ends after the KEY rise", 12, 22)]),
            "azi_after_az_ns": Check("ns", limits=[budget("AZI falls after AZ", low=20)]),
            "azib_after_azb_ns": Check("ns", limits=[budget("AZI falls after AZ", low=20)]),
            "az_in_key_ns": Check("ns", limits=[budget("key_timing budget, AZ never overlaps KEY", high=0)]),
            "az_key_gap_ns": Check("ns", limits=[budget("KEY rises after AZ falls", low=0)]),
            "az_veto_v": Check("V", limits=[budget("no AZ after a long undershoot key", high=0.5)]),
            "az_before_good_v": Check("V", limits=[budget("no AZ before BIAS_GOOD", high=0.5)]),
            "az_power_up_v": Check("V", limits=[budget("no AZ during the power-up key", high=0.5)]),
            "idd_ua": Check("uA", limits=[budget("key_timing budget", high=15)]),
        },
        "timing_preset": {
            "rest_key_v": Check("V", limits=[budget("no KEY from the whole-IP benches' rest preset", high=0.5)]),
            "preset_key_v": Check("V", limits=[budget("no KEY from the tip bench's preset", high=0.5)]),
            "preset_az_end_us": Check("us"),
        },
    }


def derive(result):
    """Figures computed from others of the same run."""
    if result.bench == "timing_key" and "watchdog_us" in result.figures:
        result.figures["watchdog_margin_us"] = SECOND_SYNC - result.figures["watchdog_us"]


# logs

def figures(text):
    """{name: last value} of the lines 'name = number' of a log, and the names printed as failed."""
    values, failed = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or (match[3] or "").strip() == "bytes.":
            continue
        if match[2] == "failed":
            failed.append(match[1])
        else:
            values[match[1]] = float(match[2])
    failed += re.findall(r"(?im)^\s*(?:error:\s*)?\.?meas(?:ure)?\s+\w+\s+(\w+).*failed", text)
    failed = list(dict.fromkeys(failed))
    for name in failed:
        values.pop(name, None)
    return values, failed


def errors(text):
    """Lines of a log that void its run. A failed measure voids only its own figure."""
    measure = re.compile(r"^\s*Error: measure\s+\w+\s|failed!?\s*$", re.I)
    return [line.strip() for line in text.splitlines() if ERROR.search(line) and not measure.search(line)]


# block decks by plain ngspice

def block_copy(deck, corner, folder):
    """The deck with its corner header replaced, its own files written into folder, and one thread."""
    text = deck.read_text()
    include = re.compile(r"(?m)^\.include build/corners/[\w.+-]+\.spice[ \t]*$")
    if len(include.findall(text)) != 1:
        raise Fault(f"{deck.name} does not include exactly one header of build/corners")
    text = include.sub(f".include build/corners/{corner}.spice", text)
    text = text.replace("build/blocks/", f"{folder.relative_to(ROOT)}/files/")
    title, _, body = text.partition("\n")
    return f"{title}\n.options num_threads=1\n{body}"


def run_block(deck, corner, out):
    result = Result(deck.stem, corner)
    folder = out / corner
    (folder / "files").mkdir(parents=True, exist_ok=True)
    copy, log = folder / deck.name, folder / f"{deck.stem}.log"
    result.log = str(log.relative_to(ROOT))
    try:
        copy.write_text(block_copy(deck, corner, folder))
    except (OSError, Fault) as error:
        result.fault = str(error)
        return result
    done = subprocess.run(["ngspice", "-b", str(copy.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    return judge_log(result, text, done.returncode, copy.read_text())


def judge_log(result, text, code, deck):
    found = errors(text)
    if code != 0:
        result.fault = f"ngspice exit code {code}" + (f": {found[0]}" if found else "")
    elif found:
        result.fault = f"ngspice: {found[0]}"
    result.figures, result.failed = figures(text)
    allowed = {name for names in MAY_FAIL.findall(deck) for name in names.split()}
    reused = [name for name in result.failed if name not in allowed
              and len(re.findall(rf"(?i)(?<![\w.]){name}\b", deck)) > 1]
    if not result.fault and reused:
        result.fault = f"the measure {', '.join(reused)} failed and other figures rest on it"
    if not result.fault and not result.figures:
        result.fault = "the deck printed no figure"
    if result.fault:
        result.figures = {}
    derive(result)
    return result


# whole-IP rows by the sign-off command

@dataclass
class Verdicts:
    """What the sign-off command said of the rows of one run."""

    command: str
    verdict: str
    items: list = field(default_factory=list)
    stretch: list = field(default_factory=list)
    values: dict = field(default_factory=dict)

    def failures(self):
        found = [("signoff", "rows", name, f"{status}: {text}") for name, status, text in self.items
                 if status != "pass"]
        return found + [("signoff", "rows", "stretch", f"stretch: {note}") for note in self.stretch]


def run_signoff(command, out):
    """Runs one signoff command whose folder is out, keeping its command line and output."""
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise Fault(f"{' '.join(command)} exited with {done.returncode}: {last_line(done.stdout)}")
    return done.stdout


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def values_by_row(path):
    """{row: {where: [values]}} and {row: unit} of a run's values.csv."""
    if not path.is_file():
        raise Fault(f"{path.relative_to(ROOT)}: no such file")
    values, units = {}, {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise Fault(f"{path.relative_to(ROOT)}: not a table of row, where, value and unit")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise Fault(f"{path.relative_to(ROOT)}: {line['row']} at {line['where']} is not a number") from None
            values.setdefault(line["row"], {}).setdefault(line["where"], []).append(value)
            units[line["row"]] = line["unit"]
    return values, units


def read_run_report(out, stdout, command):
    """Verdicts of `signoff run --only spec` from its report.json and values.csv."""
    verdict = next((line for line in stdout.splitlines() if line.startswith("SIGNOFF ")), "")
    path = out / "report.json"
    if not path.is_file():
        raise Fault(f"{path.relative_to(ROOT)}: no such file ({verdict or 'signoff gave no verdict'})")
    try:
        spec = json.loads(path.read_text())["checks"]["spec"]
        items = [(item["name"], item["status"], item["text"]) for item in spec["items"]]
        notes = spec.get("notes", [])
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise Fault(f"{path.relative_to(ROOT)}: no spec check with items ({error})") from None
    if not verdict:
        raise Fault(f"{command} printed no verdict")
    stretch = [note for note in notes if note.startswith("stretch row ")]
    values, _ = values_by_row(out / "spec" / "values.csv")
    return Verdicts(command, verdict, items, stretch, values)


SIM_ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")


def read_sim_rows(out, stdout, command):
    """Verdicts of `signoff sim`, from its lines 'row NAME, STATUS: TEXT' and its values.csv."""
    items, stretch = [], []
    for line in stdout.splitlines():
        match = SIM_ROW.match(line)
        if not match:
            continue
        name, status, text = match.groups()
        if "(stretch)" in status:
            if not status.startswith("met"):
                stretch.append(f"stretch row {name}, {status}: {text}")
            continue
        items.append((name, "pass" if status.startswith("met") else "fail", f"{status}: {text}"))
    if not items:
        raise Fault(f"{command} judged no row: {last_line(stdout)}")
    values, _ = values_by_row(out / "spec" / "values.csv")
    return Verdicts(command, "not a sign-off (signoff sim)", items, stretch, values)


def verdict_section(verdicts, corners):
    """Markdown of the rows' verdicts, and a table of each row's values at the named corners."""
    lines = [f"`{verdicts.command}` ended in {verdicts.verdict}.", "",
             "| Row | Verdict | Figure as signoff gives it |", "|---|---|---|"]
    lines += [f"| {name} | {status} | {text} |" for name, status, text in verdicts.items]
    if verdicts.stretch:
        lines += ["", "Stretch rows, which gate nothing:", ""] + [f"- {note}" for note in verdicts.stretch]
    shown = [name for name in verdicts.values if any(corner in verdicts.values[name] for corner in corners)]
    if shown:
        lines += ["", "| Row | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
        for name in shown:
            cells = [", ".join(f"{value:.4g}" for value in verdicts.values[name].get(corner, [])) or "-"
                     for corner in corners]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def folder_results(bench, folder):
    """A Result for each run folder of one bench of a signoff run, from its logs."""
    if not folder.is_dir():
        raise Fault(f"{folder.relative_to(ROOT)}: no such folder")
    results = []
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        result = Result(bench, run.name)
        logs = [run / name for name in ("run.log", "post.log") if (run / name).is_file()]
        result.log = str(logs[0].relative_to(ROOT)) if logs else ""
        if not logs:
            result.fault = "no log"
        else:
            result.figures, result.failed = figures("".join(log.read_text() for log in logs))
        results.append(result)
    if not results:
        raise Fault(f"{folder.relative_to(ROOT)} holds no run")
    return results


# tables

def judge(result, name, check):
    """(cell text, list of misses) of one figure of one run."""
    if result.fault:
        return "**run failed**", [f"the run failed: {result.fault}"]
    if name in result.failed:
        return "**measure failed**", ["the measure failed"]
    if name not in result.figures:
        return "**missing**", ["the figure is missing"]
    value = result.figures[name] * check.scale
    misses = [limit for limit in check.limits if not limit.holds(value)]
    text = f"{value:.4g}"
    if any(not limit.stretch for limit in misses):
        return f"**{text} fails**", [f"{value:.4g} {check.unit} against {limit.text()}" for limit in misses]
    if misses:
        return f"{text} (stretch missed)", [f"stretch: {value:.4g} {check.unit} against {misses[0].text()}"]
    return text, []


def bench_table(bench, results, checks):
    """Markdown of one bench, a figure a line and a run a column, and the failures found."""
    names = list(checks)
    for result in results:
        names += [name for name in result.figures if name not in names]
    lines = ["| Figure | Unit | Limit | " + " | ".join(result.column for result in results) + " |",
             "|---|---|---|" + "---|" * len(results)]
    failures = []
    for name in names:
        check = checks.get(name, Check())
        cells = []
        for result in results:
            text, misses = judge(result, name, check)
            cells.append(text)
            failures += [(bench, result.column, name, miss) for miss in misses if not miss.startswith("the run failed")]
        limits = "; ".join(limit.text() for limit in check.limits) or ("not judged" if name in checks else "printed, not judged")
        lines.append(f"| {name} | {check.unit} | {limits} | " + " | ".join(cells) + " |")
    failures += [(bench, result.column, "run", result.fault) for result in results if result.fault]
    return "\n".join(lines), failures


def commit():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit (git gave no HEAD)"
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout
    changed = [line[3:] for line in status.split("\n") if line[3:] not in ("", "doc/crossings.md", "doc/robustness.md")]
    return f"commit {head.stdout.strip()}" + (f", with uncommitted changes to {', '.join(changed)}" if changed else "")


def document(title, command, source, lead, corners, sections, failures):
    strict = [failure for failure in failures if not failure[3].startswith("stretch:")]
    stretch = [failure for failure in failures if failure[3].startswith("stretch:")]
    text = [f"# {title}", "",
            f"Generated by `{command}` (tools/closure.py) from {source}. Edit the script, not this file.", "",
            lead, "", "## Corners", "", "| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
            "|---|---|---|---|---|"]
    for corner in corners:
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.1f} | {corner['temp']:g} | "
                    f"{corner.get('res', 'typical')} |")
    text += ["", "## Failures", ""]
    if strict:
        text.append("1 figure or run fails." if len(strict) == 1 else f"{len(strict)} figures or runs fail.")
        text.append("")
        text += [f"- {bench}, {column}, {name}: {miss}" for bench, column, name, miss in strict]
    else:
        text.append("No figure or run fails.")
    if stretch:
        text += ["", "Stretch rows missed:", ""]
        text += [f"- {bench}, {column}, {name}: {miss.removeprefix('stretch: ')}" for bench, column, name, miss in stretch]
    for heading, table in sections:
        text += ["", f"## {heading}", "", table]
    return "\n".join(text) + "\n"


# the two runs

def config_corners(config):
    corners = tomllib.loads((ROOT / config).read_text()).get("corner", [])
    if not corners:
        raise Fault(f"{config} names no corner")
    return corners


def header_agrees(corner):
    """The block decks' header of a corner says the corner's process, passives, temperature and supply."""
    path = ROOT / "build" / "corners" / f"{corner['name']}.spice"
    if not path.is_file():
        raise Fault(f"{path.relative_to(ROOT)} is missing; make builds it")
    text = path.read_text()
    passives = {"high": "high", "low": "low"}.get(corner.get("res", "typ"), "nom")
    wanted = [f"parameters_fet_{corner['process']}.spice", f"parameters_res_{passives}.spice",
              f"parameters_cap_{passives}.spice"]
    lines = text.splitlines()
    if not all(any(line.endswith(word) for line in lines) for word in wanted) \
            or f".temp {corner['temp']:g}" not in lines or f".param vdd={corner['vdd']:.1f}" not in lines:
        raise Fault(f"{path.relative_to(ROOT)} does not describe corner {corner['name']} of the configuration")


BLOCK_DECKS = ["core_op", "core_autozero", "slice_filter", "slice_slicer", "slice_under", "timing_key",
               "timing_preset"]
BUDGETED_BENCHES = ["startup"]

CROSSINGS_LEAD = """\
Each block's shortest bench and the whole-IP benches were run once at the crossings that the
specification's ranges allow beyond the three sign-off corners. The rows of the sign-off
configuration were judged by `signoff run runs/crossings.toml --only spec`, which runs every row at
the sign-off corners and at each crossing that the configuration adds, with the drawn cells
extracted; its verdicts and its values at the crossings are given as it gave them. The block decks
of benches/blocks were copied with the crossing's model header in place of their own, run by plain
ngspice from the project's root and held to the plan's budgets, and the startup bench's figures of
that signoff run were held to bias_gen's budget. The block decks are nominal, without mismatch. The
window and watchdog spans are those that res_high_po and MIM allow over the crossings. The filter
deck's fixed replica at 0.73 of typical R C (its figures ending in _low_mv) is printed and not
judged, because its own resistor and capacitor move with each crossing's passives. A bold cell
fails: a figure off its budget, a figure missing, a measure that failed, or a run that failed. The
margin of the watchdog is two 63.5 us lines less the watchdog interval, so a positive margin means
that the watchdog fires before the second missed sync after a positive step."""

ROBUSTNESS_LEAD = """\
The whole IP was run on video cases that the sign-off benches do not contain, by `signoff sim
runs/robustness.toml` at the three sign-off corners, nominal and without mismatch, and each case is
judged by the rows of runs/robustness.toml as the sign-off command gives them. PAL lines are 64 us
long with a 4.7 us sync, a 1.65 us front porch and a 4.43 MHz burst, and NTSC lines 63.556 us with
a 4.7 us sync, a 1.5 us front porch and a 3.58 MHz burst. The colour bars are 100% bars across the
active line. The vertical interval is PAL's, with five equalizing pulses (2.35 us, at half-line
spacing), five broad pulses (27.3 us low, 4.7 us serrations) and five equalizing pulses, between
normal lines. The 80% sync case has a 0.24 V sync in the sign-off benches' line timing. The
references case runs the tip bench with the usual 1 kohm reference sources and again with 1 ohm
ones. Every run starts from near lock and is judged from its second line on, by the line-error rule
of clamp/post.py and clamp/measure.py. The tables after the rows give every figure that each run
printed."""


def crossings(out):
    source = commit()
    checks = crossing_checks()
    corners = config_corners("runs/crossings.toml")
    for corner in corners:
        header_agrees(corner)
    names = [corner["name"] for corner in corners]
    results = {}

    jobs = [(ROOT / "benches" / "blocks" / f"{deck}.sp", name) for deck in BLOCK_DECKS for name in names]
    with ThreadPoolExecutor(PARALLEL) as pool:
        done = list(pool.map(lambda job: run_block(job[0], job[1], out / "blocks"), jobs))
    for (deck, _), result in zip(jobs, done):
        results.setdefault(deck.stem, []).append(result)

    folder = out / "signoff"
    command = ["signoff", "run", "runs/crossings.toml", "--only", "spec", "-j", str(SIGNOFF_CORES),
               "--out", str(folder.relative_to(ROOT))]
    verdicts = read_run_report(folder, run_signoff(command, folder), " ".join(command))
    for bench in BUDGETED_BENCHES:
        results[bench] = folder_results(bench, folder / "spec" / bench)

    sections = [("Rows of the sign-off configuration", verdict_section(verdicts, names))]
    failures = verdicts.failures()
    for bench in BUDGETED_BENCHES + BLOCK_DECKS:
        markdown, found = bench_table(bench, results[bench], checks[bench])
        sections.append((bench, markdown))
        failures += found
    return document("Crossings", "make crossings", source, CROSSINGS_LEAD, corners, sections, failures)


ROBUSTNESS_BENCHES = ["pal", "ntsc", "bars_pal", "bars_ntsc", "vertical", "sync80", "references"]


def robustness(out):
    source = commit()
    corners = config_corners("signoff/sync_clamp.limits.toml")
    names = [corner["name"] for corner in corners]
    folder = out / "signoff"
    command = ["signoff", "sim", "runs/robustness.toml", *ROBUSTNESS_BENCHES, "--corner", ",".join(names),
               "-j", str(SIGNOFF_CORES), "--samples", "0", "--out", str(folder.relative_to(ROOT))]
    verdicts = read_sim_rows(folder, run_signoff(command, folder), " ".join(command))
    sections = [("Rows", verdict_section(verdicts, names))]
    failures = verdicts.failures()
    for bench in ROBUSTNESS_BENCHES:
        markdown, found = bench_table(bench, folder_results(bench, folder / "spec" / bench), {})
        sections.append((bench, markdown))
        failures += found
    return document("Robustness", "make robustness", source, ROBUSTNESS_LEAD, corners, sections, failures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/closure.py")
    parser.add_argument("run", choices=["crossings", "robustness"])
    args = parser.parse_args(argv)
    out = ROOT / "build" / args.run
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        text = (crossings if args.run == "crossings" else robustness)(out)
    except Fault as error:
        print(f"{args.run}: {error}", file=sys.stderr)
        return 1
    target = ROOT / "doc" / f"{args.run}.md"
    target.write_text(text)
    print(f"{target.relative_to(ROOT)} written in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
