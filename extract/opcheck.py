# Operating-point checker

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

LINE = re.compile(r"^\s*(?P<name>[^=\s][^=]*?)\s*=\s*(?P<value>\S+)\s*$")


class OpCheckError(ValueError):
    pass


@dataclass
class Near:
    name: str
    target: float
    tolerance: float


@dataclass
class Within:
    name: str
    low: float
    high: float


@dataclass
class Failure:
    name: str
    value: float
    message: str


def parse(text, source="values"):
    """Read name = value lines into a dict keyed by the lower-case name."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        try:
            value = float(match["value"]) if match else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise OpCheckError(f"{source}:{number}: unparsed line: {line.strip()!r}")
        name = match["name"].lower()
        if name in values:
            raise OpCheckError(f"{source}:{number}: {name} is given twice")
        values[name] = value
    if not values:
        raise OpCheckError(f"{source}: no values")
    return values


def read(path):
    path = Path(path)
    if not path.is_file():
        raise OpCheckError(f"{path}: no such file")
    return parse(path.read_text(), str(path))


def lookup(values, name):
    key = name.lower()
    if key not in values:
        raise OpCheckError(f"{name} is missing from the operating point")
    return values[key]


def check(values, rules):
    """Return a Failure for every rule the values break."""
    failures = []
    for rule in rules:
        value = lookup(values, rule.name)
        if isinstance(rule, Near):
            miss = value - rule.target
            if abs(miss) > rule.tolerance:
                failures.append(Failure(rule.name, value, (
                    f"{rule.name} at {value:.6g} misses target {rule.target:g} by {miss:+.4g} "
                    f"(tolerance {rule.tolerance:g})"
                )))
        elif isinstance(rule, Within):
            if value < rule.low:
                failures.append(Failure(rule.name, value, (
                    f"{rule.name} at {value:.6g} is {rule.low - value:.4g} below the window "
                    f"[{rule.low:g}, {rule.high:g}]"
                )))
            elif value > rule.high:
                failures.append(Failure(rule.name, value, (
                    f"{rule.name} at {value:.6g} is {value - rule.high:.4g} above the window "
                    f"[{rule.low:g}, {rule.high:g}]"
                )))
        else:
            raise OpCheckError(f"unknown rule {rule!r}")
    return failures


def _rule(text):
    # NAME=TARGET+-TOL or NAME=LOW..HIGH
    name, _, limits = text.rpartition("=")
    try:
        if "+-" in limits:
            target, tolerance = limits.split("+-")
            return Near(name, float(target), float(tolerance))
        low, high = limits.split("..")
        return Within(name, float(low), float(high))
    except ValueError:
        raise argparse.ArgumentTypeError(f"rule {text!r} is not NAME=TARGET+-TOL or NAME=LOW..HIGH") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m extract.opcheck")
    parser.add_argument("file", help="file of name = value lines")
    parser.add_argument("rules", nargs="+", type=_rule, metavar="RULE", help="v(gp)=0.9+-0.01 or v(x1)=0.3..1.2")
    parser.add_argument("--prefix", default="op")
    arguments = parser.parse_args(argv)

    failures = check(read(arguments.file), arguments.rules)
    for failure in failures:
        print(f"{arguments.prefix} failure: {failure.message}")
    print(f"{arguments.prefix}_failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
