"""Checks that a block deck's log holds every figure that the deck's `* expects:` line names,
and holds those figures to the plan's block budgets.

Run as `python3 tools/check_figures.py DECK LOG`. A deck without the line fails. The expected
figures are printed with the budgets of tools/closure.py for the deck, and the exit status is 1
when one is missing or not a number, or misses its budget.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.closure import Result, crossing_checks, derive

EXPECTS = re.compile(r"^\*\s*expects:(.*)$")
FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S*)")


class CheckError(Exception):
    pass


def expected(deck_text):
    names = []
    for line in deck_text.splitlines():
        match = EXPECTS.match(line.strip())
        if match:
            names += match.group(1).split()
    return names


def printed(log_text):
    """Figures as printed, name to the text of its last value."""
    figures = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def check(deck_text, log_text):
    names = expected(deck_text)
    figures = printed(log_text)
    if not names:
        raise CheckError("no '* expects:' line names the figures of this deck")

    values, problems = {}, []
    for name in names:
        if name not in figures:
            problems.append(f"{name} missing")
            continue
        value = number(figures[name])
        if value is None:
            problems.append(f"{name} is not a number: '{figures[name]}'")
        else:
            values[name] = value
    if problems:
        raise CheckError(", ".join(problems))
    return values


def judge(deck_name, values, checks=None):
    """(figure, value, budget text, met) for each budget of the deck, in the budgets' order."""
    checks = crossing_checks() if checks is None else checks
    derived = Result(deck_name, "", figures=dict(values))
    derive(derived)
    values = derived.figures
    found = []
    for name, check in checks.get(deck_name, {}).items():
        if not check.limits:
            continue
        if name not in values:
            raise CheckError(f"{name} has a budget and the deck's '* expects:' line does not name it")
        value = values[name] * check.scale
        found += [(name, value, limit.text(), limit.holds(value)) for limit in check.limits]
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 tools/check_figures.py DECK LOG", file=sys.stderr)
        return 2
    deck, log = (Path(name) for name in argv)
    try:
        for path in (deck, log):
            if not path.is_file():
                raise CheckError(f"{path}: no such file")
        values = check(deck.read_text(), log.read_text())
        budgets = judge(deck.stem, values)
    except CheckError as error:
        print(f"{deck}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, value, text, met in budgets:
        print(f"  {name} {value:.4g}: {'met' if met else 'MISSED'}, {text}")
    return 0 if all(met for _, _, _, met in budgets) else 1


if __name__ == "__main__":
    sys.exit(main())
