#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# cost.py  Wall and core-minutes of the sign-off's bench runs
# ------------------------------------------------------------------------------------------------
"""`cost.py run CMD ...` runs one bench command and ends its output with its cost line;
`cost.py table BUILD` sums the cost lines of every run that the sign-off left under BUILD."""

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

COST_LINE = re.compile(r"^# cost: wall_minutes (\S+) core_minutes (\S+)\s*$")
COST_PREFIX = "# cost:"
# signoff's log of one run: a command bench's and a deck's
LOG_NAMES = ("command.log", "run.log")

# CI's budget by bench in core-minutes for all runs, schematic cells (the plan's CI table)
BUDGET = (
    (("loop",), 90),
    (("agree",), 35),
    (("path90",), 20),
    (("mismatch",), 20),
    (("seg", "line", "retime", "glitch"), 45),
    (("model", "logic"), 25),
    (("noise",), 10),
    (("flow", "fine_ab"), 20),
    (("faults",), 20),
)


class CostError(Exception):
    """A run's cost can't be read."""


# ================================================================================================
# One bench command
# ================================================================================================

def run(argv):
    """Runs argv, then prints its wall minutes and the user and system time of it and every
    process it waited for; returns its exit status."""
    if not argv:
        raise CostError("no command to run")
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stdout.flush()
    code = subprocess.call(argv)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    core = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"{COST_PREFIX} wall_minutes {(time.monotonic() - started) / 60:.3f} core_minutes {core / 60:.3f}", flush=True)
    # a signal's death keeps its shell meaning
    return code if code >= 0 else 128 - code


# ================================================================================================
# The sign-off's runs
# ================================================================================================

def read_cost(log):
    """(wall, core) minutes from a command bench's log (command.log), its last cost line. A deck's
    log (run.log) has none: ngspice runs a deck on one thread, so its wall time, from signoff's
    command file to the log's last write, stands for its core time too."""
    text = log.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.startswith(COST_PREFIX)]
    if lines:
        found = COST_LINE.match(lines[-1])
        if not found:
            raise CostError(f"{log}: garbled cost line {lines[-1]!r}")
        try:
            wall, core = float(found.group(1)), float(found.group(2))
        except ValueError:
            raise CostError(f"{log}: garbled cost line {lines[-1]!r}") from None
        if not (math.isfinite(wall) and math.isfinite(core)) or wall < 0 or core < 0:
            raise CostError(f"{log}: cost line out of range {lines[-1]!r}")
        return wall, core, "command"
    command = log.with_name(log.name + ".cmd")
    if log.name == "run.log" and re.search(r"\bngspice\b.*\brun\.sp\b", command.read_text(errors="replace")):
        wall = (log.stat().st_mtime - command.stat().st_mtime) / 60
        if wall < 0:
            raise CostError(f"{log}: written before its command file")
        return wall, wall, "deck"
    raise CostError(f"{log}: no cost line (a bench command not started through cost.py run?)")


def bench_runs(build):
    """{bench: [(wall, core, kind, log)]} for every run that signoff started under build: each
    configuration's spec runs and its faults' reruns (the latter as bench 'faults')."""
    build = pathlib.Path(build)
    runs = {}
    for config in sorted(p for p in build.iterdir() if p.is_dir()) if build.is_dir() else []:
        for pattern, bench_of in (("spec/*/**/", lambda log: log.relative_to(config / "spec").parts[0]),
                                  ("faults/*/run/spec/*/**/", lambda log: "faults")):
            for name in LOG_NAMES:
                for log in sorted(config.glob(pattern + name)):
                    # a bench's own ngspice logs have no command file of signoff's beside them
                    if log.with_name(name + ".cmd").exists():
                        runs.setdefault(bench_of(log), []).append((*read_cost(log), log))
    if not runs:
        raise CostError(f"no sign-off run was found under {build}")
    return runs


def table(runs):
    """The cost table's lines: each bench, then each budget line of the plan against its sum."""
    lines = ["| bench | runs | longest run, minutes wall | minutes wall, all runs | core-minutes, all runs |",
             "|---|---|---|---|---|"]
    for bench in sorted(runs):
        rows = runs[bench]
        mark = " (deck: wall for core)" if any(kind == "deck" for _, _, kind, _ in rows) else ""
        lines.append(f"| {bench} | {len(rows)} | {max(r[0] for r in rows):.1f} | {sum(r[0] for r in rows):.1f}"
                     f" | {sum(r[1] for r in rows):.1f}{mark} |")
    total = sum(r[1] for rows in runs.values() for r in rows)
    lines.append(f"| in all | {sum(len(rows) for rows in runs.values())} | | | {total:.1f} |")
    lines += ["", "| budget line | core-minutes | budget | within |", "|---|---|---|---|"]
    listed = set()
    for benches, budget in BUDGET:
        spent = sum(r[1] for b in benches for r in runs.get(b, []))
        listed.update(benches)
        lines.append(f"| {', '.join(benches)} | {spent:.1f} | {budget} | {'yes' if spent <= budget else 'no'} |")
    others = sorted(set(runs) - listed)
    if others:
        lines.append(f"| {', '.join(others)} (no budget line) | {sum(r[1] for b in others for r in runs[b]):.1f} | | |")
    lines.append(f"| in all | {total:.1f} | {sum(b for _, b in BUDGET)} | {'yes' if total <= sum(b for _, b in BUDGET) else 'no'} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    verbs = parser.add_subparsers(dest="verb", required=True)
    verbs.add_parser("run", help="run a bench command and print its cost").add_argument("argv", nargs=argparse.REMAINDER)
    verbs.add_parser("table", help="the cost of every run under a build folder").add_argument("build")
    args = parser.parse_args()
    try:
        if args.verb == "run":
            return run(args.argv[1:] if args.argv[:1] == ["--"] else args.argv)
        print("\n".join(table(bench_runs(args.build))))
        return 0
    except (CostError, OSError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
