#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# seg.py  Segment bench: code sweep, rise and fall, lock codes
# ------------------------------------------------------------------------------------------------
"""One segment between rx and drv0 in front and the next node's load behind, as in dll_core.

A first run sweeps 94 codes (97 with the repeats), each held two periods, and measures the rise and
fall delay n0 -> n1 of each.
A second run measures the codes at which the rising delay is T/4 at 400 and 600 MHz.
"""

import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "loop"))
import blocks  # noqa: E402
import seg_post  # noqa: E402

LOCK_TARGETS = {400: 625e-12, 600: 417e-12}


def sweep_codes():
    """Every F at C = 0, every fourth F and 63 at C = 7, C = 1..6 at F = 0 and 63, and the slew code.

    A code that drops F by more than 4 is run twice and measured the second time: the first rising
    edge after fine units switch off is slow (their floating plates on b are pulled below vss and the
    switches conduct for that one edge), 37 ps at tt for F 63 -> 0.
    """
    codes = [(0, f) for f in range(64)]
    codes += [(7, f) for f in list(range(0, 64, 4)) + [63]]
    codes += [(c, 0) for c in range(1, 7)] + [(c, 63) for c in range(1, 7)]
    codes.append(blocks.SLEW_CODE)
    return with_repeats(codes)


def with_repeats(codes):
    """The codes in order, each that drops F by more than 4 twice."""
    out = [codes[0]]
    for prev, code in zip(codes, codes[1:]):
        if code[1] < prev[1] - 4:
            out.append(code)
        out.append(code)
    return out


def measure(folder, codes):
    """{(C, F): (rise_s, fall_s)} of one run; the core-seconds it took."""
    folder.mkdir(parents=True, exist_ok=True)
    seconds = blocks.run_ngspice(folder, blocks.line_deck(folder, codes))
    grid, _ = blocks.line_measure(folder / "line.txt", float(os.environ["SIGNOFF_VDD"]), codes)
    return {code: (rise * 1e-12, fall * 1e-12) for code, (rise, fall) in grid.items()}, seconds


def write_table(path, grid):
    lines = ["# C F D(s): seg bench, rising edges n0 -> n1"]
    lines += [f"{c} {f} {grid[(c, f)][0]:.6e}" for c, f in sorted(grid)]
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        sweep, core_s = measure(folder / "sweep", sweep_codes())
        write_table(folder / "seg_delays.txt", sweep)
        rise = seg_post.read_table(folder / "seg_delays.txt")
        figures = seg_post.figures(rise)

        locks = {mhz: seg_post.lock_code(rise, target) for mhz, target in LOCK_TARGETS.items()}
        lock_codes = list(dict.fromkeys(locks.values()))
        if blocks.SLEW_CODE not in lock_codes:
            lock_codes.append(blocks.SLEW_CODE)
        at_lock, lock_s = measure(folder / "lock", with_repeats(lock_codes))
        core_s += lock_s
    except (blocks.BlockError, ValueError, OSError, KeyError) as err:
        print(f"seg bench failed: {err}", file=sys.stderr)
        return 1

    fall = {code: d[1] for code, d in sweep.items()}
    rise_all = {code: d[0] for code, d in sweep.items()}
    figures["rise_fall_ps"] = seg_post.rise_fall(rise_all, fall) * 1e12
    lock_rise = {locks[m]: at_lock[locks[m]][0] for m in locks}
    lock_fall = {locks[m]: at_lock[locks[m]][1] for m in locks}
    figures["rise_fall_lock_ps"] = seg_post.rise_fall(lock_rise, lock_fall) * 1e12
    for mhz, (c, f) in locks.items():
        figures[f"lock{mhz}_c"] = c
        figures[f"lock{mhz}_f"] = f
        figures[f"lock{mhz}_rise_ps"] = at_lock[(c, f)][0] * 1e12
        figures[f"lock{mhz}_fall_ps"] = at_lock[(c, f)][1] * 1e12
    figures["core_minutes"] = core_s / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
