#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# lock.py  Model lock transient from reset at 400 MHz
# ------------------------------------------------------------------------------------------------
"""Plot the model bench's cold start at 400 MHz: the line's delay and the readings per update.

The argument is the model bench's run folder at one corner (its SIGNOFF_DIR), which holds the block
tables (block_line/line_table.txt, block_tdc/tdc_spacings.txt) and the bench's printout
(command.log). The model is run again on those tables. Its updates up to lock must equal the trace
that the bench printed, and it then runs on past lock to show the code held.
"""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import loop  # noqa: E402
from model.line import Line  # noqa: E402
from model.tdc import read_spacings  # noqa: E402

FCLK_MHZ = 400
AFTER_LOCK = 40    # updates run past lock
TRACE = re.compile(r"^# (\d+) MHz update +(\d+), step (\d): C (\d) F +(\d+) reads e = ([+-]\d) -> C (\d) F +(\d+)( locked)?$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
STEP_NAMES = {1: "reset", 2: "search", 3: "gain", 4: "track"}


class TraceError(Exception):
    pass


def read_log(path, fclk_mhz=FCLK_MHZ):
    """The bench's trace at fclk_mhz as (n, step, read_c, read_f, e, c, f, locked), and its figures."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TraceError(f"can't read {path}: {error}") from None
    trace, figures = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(f"# {fclk_mhz} MHz update") and ", step " in line:
            match = TRACE.match(line)
            if not match:
                raise TraceError(f"{path}:{number}: not a trace line: {line!r}")
            mhz, n, step, read_c, read_f, e, c, f, locked = match.groups()
            trace.append((int(n), int(step), int(read_c), int(read_f), int(e), int(c), int(f), bool(locked)))
        elif (match := FIGURE.match(line)):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise TraceError(f"{path}:{number}: not a number: {line!r}") from None
    if not trace:
        raise TraceError(f"{path}: no trace of the {fclk_mhz} MHz start")
    if [row[0] for row in trace] != list(range(1, len(trace) + 1)):
        raise TraceError(f"{path}: the {fclk_mhz} MHz trace skips an update")
    if not trace[-1][7] or "lock_updates" not in figures or figures["lock_updates"] != trace[-1][0]:
        raise TraceError(f"{path}: the trace does not end at the printed lock update")
    return trace, figures


def rerun(folder, trace):
    """The model's start from the run's block tables, checked against the trace, then AFTER_LOCK more."""
    line = Line.from_table(folder / "block_line" / "line_table.txt")
    tdc = read_spacings(folder / "block_tdc" / "tdc_spacings.txt")
    period = 1e6 / FCLK_MHZ
    sequencer, history = loop.run(line, tdc, period, len(trace), until_locked=True)
    again = [(u.n, u.step, u.read_c, u.read_f, u.e, u.c, u.f, u.locked) for u in history]
    if again != trace:
        first = next((a, b) for a, b in zip(again + [None] * len(trace), trace) if a != b)
        raise TraceError(f"the model on the run's tables differs from the printed trace: {first}")
    sequencer, more = loop.run(line, tdc, period, AFTER_LOCK, sequencer)
    for u in more:
        history.append(loop.Update(u.n + len(trace), u.read_c, u.read_f, u.byte, u.e, u.step, u.c, u.f, u.locked))
    return line, history


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the model bench's run folder at one corner")
    parser.add_argument("--name", required=True, help="the run, as the footer names it")
    parser.add_argument("-o", "--out", default=str(ROOT / "doc" / "lock_transient.png"))
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)

    try:
        trace, figures = read_log(folder / "command.log")
        line, history = rerun(folder, trace)
    except (TraceError, loop.ModelError) as error:
        raise SystemExit(f"lock.py: {error}")

    update_us = loop.UPDATE_DIVIDE / FCLK_MHZ
    period_ps = 1e6 / FCLK_MHZ
    times = [u.n * update_us for u in history]
    delays = [line.rise(u.c, u.f) for u in history]
    lock_us = trace[-1][0] * update_us

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True, dpi=100,
                                         gridspec_kw={"height_ratios": (3, 2)})

    # line delay of the word set at each update
    top.step(times, delays, where="post", lw=1, color="tab:blue")
    top.axhline(period_ps, ls="--", lw=0.8, color="0.4")
    top.text(times[-1], period_ps + 40, f"T = {period_ps:.0f} ps", fontsize=7, color="0.3", va="bottom", ha="right")
    top.set_ylabel("line delay, rising (ps)", fontsize=8)

    # readings
    bottom.step(times, [u.e for u in history], where="post", lw=1, color="tab:red")
    bottom.set_ylabel("reading e", fontsize=8)
    bottom.set_yticks(range(-4, 5, 2))
    bottom.set_xlabel(f"time from reset (µs), one update = {1000 * update_us:.0f} ns", fontsize=8)

    # step boundaries and lock
    for ax in (top, bottom):
        for before, after in zip(history, history[1:]):
            if after.step != before.step:
                ax.axvline(after.n * update_us, lw=0.5, color="0.75")
        ax.axvline(lock_us, lw=1, color="tab:green")
        ax.tick_params(labelsize=7)
    # step names above the plot, each over the middle of its step
    starts = [history[0]] + [b for a, b in zip(history, history[1:]) if b.step != a.step]
    ends = [u.n for u in starts[1:]] + [history[-1].n]
    for u, end in zip(starts, ends):
        top.text((u.n + end) / 2 * update_us, 1.02, f"{u.step} {STEP_NAMES.get(u.step, '')}", fontsize=6,
                 ha="center", va="bottom", color="0.3", transform=top.get_xaxis_transform())
    top.text(lock_us, top.get_ylim()[0], f" locked, {lock_us:.2f} µs", fontsize=7, color="tab:green",
             va="bottom")

    figure.text(0.01, 0.005, f"made by doc/plots/lock.py from {args.name}, {FCLK_MHZ} MHz: the model on that run's "
                "block tables (schematic)", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.out, metadata={"Software": "doc/plots/lock.py",
                                        "Description": f"generated from {args.name}"})
    print(f"wrote {args.out}: lock at update {trace[-1][0]} ({lock_us:.2f} us), "
          f"lock_time_us printed {figures.get('lock_time_us', float('nan')):.4g}")


if __name__ == "__main__":
    main()
