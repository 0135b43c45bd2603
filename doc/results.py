# ------------------------------------------------------------------------------------------------
# results.py  Results table from a sign-off run's values
# ------------------------------------------------------------------------------------------------

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
COLUMNS = ("row", "where", "value", "unit", "netlist")
CONFIGS = ("signoff/picoskew.toml", "signoff/fine.toml")
LAYOUT_CHECKS = {"drc": "no violation", "lvs": "layout matches schematic"}

# what a bench's figure rests on, beyond the netlist that signoff gave it
SOURCES = {
    "model": "model on {netlist} block runs",
    "agree": "model and {netlist}",
    "logic": "RTL against the model on {netlist} block runs",
    "mismatch": "{netlist}, kit mismatch models",
    "noise": "estimate from {netlist} sensitivities and device noise",
    "flow": "routed logic",
}
NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": "schematic"}
UNITS = {"um2": "µm²", "us": "µs"}


class ResultsError(Exception):
    """A file, column or value the table needs is missing or unreadable."""


# ================================================================================================
# Reading
# ================================================================================================

def load_config(path):
    """The configuration's tables, with its include merged in (lists added, as signoff does)."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ResultsError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None
    include = data.pop("include", None)
    if include:
        base = load_config(ROOT / include if not pathlib.Path(include).is_absolute() else include)
        for key, value in data.items():
            if isinstance(value, list) and isinstance(base.get(key), list):
                base[key] = base[key] + value
            else:
                base[key] = value
        data = base
    return data


def read_values(path):
    """{row: [(value, where, unit, netlist)]} from a values.csv."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ResultsError(f"{path}: no such file") from None
    reader = csv.DictReader(text.splitlines())
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise ResultsError(f"{path}: no column {', '.join(missing)} in its header")
    values = {}
    for number, line in enumerate(reader, 2):
        if None in line or any(line[name] is None for name in COLUMNS):
            raise ResultsError(f"{path}, line {number}: the row has the wrong number of fields")
        try:
            value = float(line["value"])
        except ValueError:
            raise ResultsError(f"{path}, line {number}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}, line {number}: value {line['value']!r} is not finite")
        if line["netlist"] not in NETLISTS:
            raise ResultsError(f"{path}, line {number}: netlist {line['netlist']!r} is not one of {', '.join(NETLISTS)}")
        values.setdefault(line["row"], []).append((value, line["where"], line["unit"], line["netlist"]))
    return values


def read_checks(path):
    """{check: (status, text)} from a report.json."""
    path = pathlib.Path(path)
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
        return {name: (check["status"], "; ".join(item["text"] for item in check.get("items", [])))
                for name, check in checks.items()}
    except FileNotFoundError:
        raise ResultsError(f"{path}: no such file") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ResultsError(f"{path}: not a sign-off report ({error})") from None


# ================================================================================================
# Judging and formatting
# ================================================================================================

def margin(spec, value):
    """Distance inside the row's limits, negative outside; 0 for a row without limits."""
    bars = [(1, spec.get("min")), (-1, spec.get("max"))]
    return min((sign * (value - bar) for sign, bar in bars if bar is not None), default=0.0)


def number(value):
    """A figure to four significant digits, with a minus sign and thousands separators."""
    if value == 0:
        return "0"
    digits = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{abs(round(value, digits)):,.{digits}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return ("−" if value < 0 else "") + text


def unit_of(spec):
    unit = spec.get("unit", "")
    return UNITS.get(unit, unit)


def limit_text(spec):
    unit = unit_of(spec)
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} … {number(high)}"
    elif low is not None:
        text = f"≥ {number(low)}"
    elif high == 0 and not unit:
        text = "0"
    elif high is not None:
        text = f"≤ {number(high)}"
    else:
        text = "reported"
    text += f" {unit}" * bool(unit and (low is not None or high is not None))
    if spec.get("samples"):
        text += f", mean ± 3σ of {spec['samples']} samples" if spec.get("statistic") == "3sigma" else f", {spec['samples']} samples"
    return text + " (stretch)" * bool(spec.get("stretch"))


def where_text(where):
    """'ss fclk_mhz=400' as 'ss, 400 MHz'; other conditions as printed."""
    words = [f"{value} MHz" if name == "fclk_mhz" else f"{name} {value}"
             for name, value in re.findall(r"(\w+)=(\S+)", where)]
    head = re.sub(r"\s*\w+=\S+", "", where).strip()
    return ", ".join([head, *words]) if words else where


def source_text(spec, netlist):
    bench = spec.get("figure", "").rpartition(".")[0]
    word = NETLISTS[netlist]
    if spec.get("figure", "").endswith(("area_um2", "width_um", "height_um")):
        return "drawn layout"
    return SOURCES.get(bench, "{netlist}").format(netlist=word)


def spec_line(spec, found, run):
    """One markdown row: name, limit, worst and where, range, status, source, run."""
    name, unit = spec["name"], unit_of(spec)
    limited = spec.get("min") is not None or spec.get("max") is not None
    if not found:
        status = "not measured (stretch)" if spec.get("stretch") else "**not met**"
        return f"| {name} | {limit_text(spec)} | not measured | | | {status} | | {run} |"
    value, where, _, netlist = min(found, key=lambda item: margin(spec, item[0]))
    numbers = [item[0] for item in found]
    spread = f"{number(min(numbers))} … {number(max(numbers))}" if len(numbers) > 1 else ""
    met = margin(spec, value) >= 0
    if not limited:
        status = "measured"
    elif spec.get("stretch"):
        status = "met (stretch)" if met else "not met (stretch)"
    else:
        status = "met" if met else "**not met**"
    worst = f"{number(value)} {unit}".strip()
    worst = worst if met or not limited else f"**{worst}**"
    return (f"| {name} | {limit_text(spec)} | {worst} | {where_text(where)} | {spread} | {status} | "
            f"{source_text(spec, netlist)} | {run} |")


def check_line(name, status, text, run):
    word = {"pass": "met", "fail": "**not met**"}.get(status)
    if word is None:
        raise ResultsError(f"check {name} has status {status!r}")
    return f"| {name} | {LAYOUT_CHECKS[name]} | {text} | | | {word} | drawn layout | {run} |"


# ================================================================================================
# Tables
# ================================================================================================

HEADER = ["| row | limit | worst | where | range | status | source | run |",
          "|---|---|---|---|---|---|---|---|"]


def gather(configs):
    """({row: (spec, values)}, [(check, status, text)], [corner names]) of [(config, run folder)]."""
    rows, checks, corners = {}, [], []
    for config, folder in configs:
        data = load_config(config)
        folder = pathlib.Path(folder)
        values = read_values(folder / "spec" / "values.csv")
        specs = data.get("spec", [])
        unknown = sorted(set(values) - {spec.get("name") for spec in specs})
        if unknown:
            raise ResultsError(f"{folder / 'spec' / 'values.csv'}: rows {', '.join(unknown)} are not in {config}")
        corners += [corner["name"] for corner in data.get("corner", []) if corner["name"] not in corners]

        # a row that two configurations share (the fine cell's area) is taken where it was measured
        for spec in specs:
            found = values.get(spec["name"], [])
            if found or spec["name"] not in rows:
                rows[spec["name"]] = (spec, found)

        if data.get("library", {}).get("layout"):
            report = read_checks(folder / "report.json")
            for name in LAYOUT_CHECKS:
                if name not in report or report[name][0] == "n/a":
                    raise ResultsError(f"{folder / 'report.json'}: no {name} check for a configuration with a layout")
                checks.append((name, *report[name]))
    return rows, checks, corners


def table(configs, run):
    """The README's lines: each row's worst figure, where it lies and its range."""
    rows, checks, _ = gather(configs)
    return (HEADER + [spec_line(spec, found, run) for spec, found in rows.values()]
            + [check_line(name, status, text, run) for name, status, text in checks])


def corner_cell(spec, found):
    """The figures at one corner: clocks in rising order joined by ' / ', a statistic's two ends by ' … '."""
    def clock(item):
        match = re.search(r"fclk_mhz=([\d.]+)", item[1])
        return float(match[1]) if match else 0.0

    words = []
    for value, *_ in sorted(found, key=clock):
        word = number(value)
        words.append(word if margin(spec, value) >= 0 else f"**{word}**")
    joint = " … " if spec.get("samples") else " / "
    return joint.join(words)


def figure_text(spec):
    """The bench's figure with the clocks it is taken at, as 'loop.dj_pp_ps, 400 / 600 MHz'."""
    clocks = spec.get("at", {}).get("fclk_mhz")
    if clocks is None:
        return spec.get("figure", "")
    clocks = clocks if isinstance(clocks, list) else [clocks]
    return f"{spec.get('figure', '')}, " + " / ".join(number(clock) for clock in sorted(clocks)) + " MHz"


def corner_table(configs, run):
    """The datasheet's lines: each row's figures at every corner."""
    rows, checks, corners = gather(configs)
    lines = ["| row | figure | limit | " + " | ".join(corners) + " | status | source | run |",
             "|---" * (len(corners) + 6) + "|"]
    for spec, found in rows.values():
        summary = spec_line(spec, found, run).strip("|").split("|")
        status, source = summary[5].strip(), summary[6].strip()
        cells = []
        for corner in corners:
            here = [item for item in found if re.split(r"[ ,]", item[1])[0] == corner]
            cells.append(corner_cell(spec, here))
        elsewhere = [item for item in found if re.split(r"[ ,]", item[1])[0] not in corners]
        if not found:
            cells[0] = "not measured"
        if elsewhere:
            cells[0] = " ".join(filter(None, [cells[0], f"{corner_cell(spec, elsewhere)} {unit_of(spec)}".strip()]))
        lines.append(f"| {spec['name']} | {figure_text(spec)} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {status} | {source} | {run} |")
    for name, status, text in checks:
        summary = check_line(name, status, text, run).strip("|").split("|")
        cells = [text] + [""] * (len(corners) - 1)
        lines.append(f"| {name} | {name} check | {LAYOUT_CHECKS[name]} | " + " | ".join(cells)
                     + f" | {summary[5].strip()} | drawn layout | {run} |")
    return lines


def replace_table(path, lines):
    """Puts lines in place of the table in path that has the same header."""
    path = pathlib.Path(path)
    try:
        text = path.read_text().split("\n")
    except FileNotFoundError:
        raise ResultsError(f"{path}: no such file") from None
    starts = [index for index, line in enumerate(text) if line.strip() == lines[0]]
    if len(starts) != 1:
        raise ResultsError(f"{path}: {len(starts)} tables with the header {lines[0]!r}, one wanted")
    end = starts[0]
    while end < len(text) and text[end].startswith("|"):
        end += 1
    path.write_text("\n".join(text[:starts[0]] + lines + text[end:]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table from a sign-off run's values")
    parser.add_argument("configs", nargs="*", default=list(CONFIGS), metavar="CONFIG[=FOLDER]")
    parser.add_argument("--run", required=True, help="the run's name for the last column")
    parser.add_argument("--corners", action="store_true", help="each row's figures at every corner, as the datasheet gives them")
    parser.add_argument("--into", metavar="FILE", help="replace the table with the same header in FILE")
    args = parser.parse_args(argv)
    pairs = []
    for entry in args.configs:
        config, _, folder = entry.partition("=")
        pairs.append((config, folder or f"build/signoff/{pathlib.Path(config).stem}"))
    try:
        lines = (corner_table if args.corners else table)(pairs, args.run)
        if args.into:
            replace_table(args.into, lines)
        else:
            print("\n".join(lines))
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
