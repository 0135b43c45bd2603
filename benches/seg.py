#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# seg.py  Segment bench: code sweep, rise and fall, lock codes
# ------------------------------------------------------------------------------------------------
"""One segment between rx and drv0 in front and the next node's load behind, as in dll_core.

Every code is held two periods and its rise and fall delay n0 -> n1 is measured. The first run
takes every C at F = 0 and F = 63 and the slew code (--full: the whole sweep of sweep_codes()).
Further runs take the codes of that sweep that bracket T/4 at 400 and 600 MHz, and the lock codes.
"""

import argparse
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "loop"))
import blocks  # noqa: E402
import seg_post  # noqa: E402

LOCK_TARGETS = {400: 625e-12, 600: 417e-12}
ROUNDS = 3      # runs after the first one to bracket the lock points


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


def corner_codes():
    """Every C at F = 0 going up, the slew code, every C at F = 63 going down: F never drops."""
    return [(c, 0) for c in range(8)] + [blocks.SLEW_CODE] + [(c, 63) for c in reversed(range(8))]


def rising_order(codes):
    """The codes with the slew code, F ascending, and the repeats."""
    return with_repeats(sorted(set(codes) | {blocks.SLEW_CODE}, key=lambda cf: (cf[1], cf[0])))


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
    parser = argparse.ArgumentParser(description="segment bench")
    parser.add_argument("--full", action="store_true", help="sweep the whole grid in the first run")
    full = parser.parse_args().full
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    grid = list(dict.fromkeys(sweep_codes()))
    try:
        measured, core_s = measure(folder / "sweep", sweep_codes() if full else corner_codes())
        for run in range(1, ROUNDS + 2):
            rise = {code: d[0] for code, d in measured.items()}
            need = seg_post.codes_to_run(rise, grid, LOCK_TARGETS.values())
            if not need:
                break
            if run > ROUNDS:
                raise blocks.BlockError(f"the lock points were not bracketed after {ROUNDS} runs")
            more, seconds = measure(folder / f"lock{run}", rising_order(need))
            measured.update({code: more[code] for code in need})
            core_s += seconds
        swept = {code: d for code, d in measured.items() if code in grid}
        write_table(folder / "seg_delays.txt", swept)
        rise = seg_post.read_table(folder / "seg_delays.txt")
        figures = seg_post.figures(rise)
        locks = {mhz: seg_post.lock_code(rise, target) for mhz, target in LOCK_TARGETS.items()}
    except (blocks.BlockError, ValueError, OSError, KeyError) as err:
        print(f"seg bench failed: {err}", file=sys.stderr)
        return 1

    rise = {code: d[0] for code, d in measured.items()}
    fall = {code: d[1] for code, d in measured.items()}
    figures["rise_fall_ps"] = seg_post.rise_fall({code: rise[code] for code in swept},
                                                 {code: fall[code] for code in swept}) * 1e12
    figures["rise_fall_lock_ps"] = seg_post.rise_fall({locks[m]: rise[locks[m]] for m in locks},
                                                      {locks[m]: fall[locks[m]] for m in locks}) * 1e12
    for mhz, code in locks.items():
        figures[f"lock{mhz}_c"], figures[f"lock{mhz}_f"] = code
        figures[f"lock{mhz}_rise_ps"] = rise[code] * 1e12
        figures[f"lock{mhz}_fall_ps"] = fall[code] * 1e12
    figures["swept_codes"] = len(swept)
    figures["core_minutes"] = core_s / 60
    if not full:
        print(f"# rise_fall_ps is the worst over the {len(swept)} swept codes (both ends of every coarse row,"
              " the slew code and the codes that bracket the lock points); make seg-full takes it over the whole sweep")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
