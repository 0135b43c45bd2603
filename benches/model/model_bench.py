#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# model_bench.py  Model bench: block runs, then the sampled loop model
# ------------------------------------------------------------------------------------------------
"""The sampled loop model at one corner, fitted to that corner's block runs."""

import argparse
import concurrent.futures
import os
import pathlib
import resource
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(HERE))
import blocks  # noqa: E402
import measure  # noqa: E402
from model import ModelError, figures, loop  # noqa: E402
from model.line import Line  # noqa: E402
from model.sequencer import Sequencer  # noqa: E402
from model.tdc import read_spacings, write_spacings  # noqa: E402

SPACING_NAME = "tdc_spacings.txt"
LOCK_MHZ = 400
SWEEP_MHZ = np.arange(400, 601, 2)
LOCK_LIMIT = 400          # updates: a cold start not locked by then has failed
PERIOD_TOLERANCE = 0.05   # in lock the line lies within 1 +- 0.05 periods


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def block_runs(folder, vdd, corner, jobs=2):
    """The line and TDC block runs, side by side with two jobs; returns the paths of their tables."""
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        line_run = pool.submit(blocks.line_table, folder / "block_line", vdd)
        tdc_run = pool.submit(blocks.tdc_step, folder / "block_tdc", vdd, False)
        line_run.result()
        tdc = tdc_run.result()
    spacings = folder / "block_tdc" / SPACING_NAME
    write_spacings(spacings, tdc["spacings_ps"], corner)
    return folder / "block_line" / blocks.TABLE_NAME, spacings


def cold_start(line, tdc, fclk_mhz):
    """From reset to lock at one clock frequency; a dict with the failure, if any, under 'failure'."""
    period = 1e6 / fclk_mhz
    sequencer = Sequencer()
    result = {"fclk": fclk_mhz, "sequencer": sequencer, "history": [], "lock": None}
    try:
        sequencer, history = loop.run(line, tdc, period, LOCK_LIMIT, sequencer, until_locked=True)
    except ModelError as error:
        # a line that the model can't run at this clock fails this start, not the bench's figures
        result["failure"] = str(error)
        return result
    result.update(history=history, lock=loop.lock_update(history))
    c, f = sequencer.word
    if sequencer.cal_fail:
        result["failure"] = f"cal_fail, {sequencer.cal_fail}"
    elif result["lock"] is None:
        result["failure"] = f"no lock within {LOCK_LIMIT} updates"
    elif abs(line.rise(c, f) / period - 1) > PERIOD_TOLERANCE:
        result["failure"] = f"locked with the line at {line.rise(c, f) / period:.3f} periods"
    else:
        gain = figures.loop_gain(line, tdc, c, f, sequencer.gain_kf)
        true_kf = line.fine_slope(c, f) / tdc.step_ps
        try:
            bandwidth = figures.bandwidth_hz(gain, fclk_mhz * 1e6 / loop.UPDATE_DIVIDE)
        except ModelError as error:
            result["failure"] = str(error)
            return result
        result.update(gain=gain, bandwidth=bandwidth, kf_error=sequencer.kf_code / 128 / true_kf - 1)
    return result


def print_figures(out):
    for name, value in out.items():
        if not np.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {float(value):.6g}", flush=True)


def print_start(result):
    for n, text in result["sequencer"].events:
        print(f"# {result['fclk']:.0f} MHz update {n:3d}: {text}")
    for u in result["history"]:
        print(f"# {result['fclk']:.0f} MHz update {u.n:3d}, step {u.step}: C {u.read_c} F {u.read_f:2d} reads e = {u.e:+d}"
              f" -> C {u.c} F {u.f:2d}{' locked' if u.locked else ''}")


def agree_bench(corner):
    import agree
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        fail("SIGNOFF_DIR is not set: the agree bench runs under signoff")
    try:
        out, failures = agree.run(folder, float(os.environ["SIGNOFF_VDD"]), corner)
    except (agree.AgreeError, agree.loop.replay.ReplayError) as error:
        fail(str(error))
    for name, value in out.items():
        print(f"{name} = {float(measure.finite(name, float(value))):.6g}")
    if failures:
        fail("; ".join(failures))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--line", help="a saved line table instead of the block runs (design runs)")
    parser.add_argument("--tdc", help="a saved TDC spacing file, with --line")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="block runs at once")
    parser.add_argument("--agree", action="store_true", help="the agree bench: model against transistors on a clock step")
    args = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    started = time.time()
    if args.agree:
        agree_bench(corner)
        return

    if args.line or args.tdc:
        if not (args.line and args.tdc):
            fail("--line and --tdc go together")
        line_path, tdc_path = pathlib.Path(args.line), pathlib.Path(args.tdc)
        print(f"# saved block tables: {line_path}, {tdc_path}")
    else:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
        if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
            fail("SIGNOFF_DIR is not set: the model bench runs under signoff")
        line_path, tdc_path = block_runs(folder, float(os.environ["SIGNOFF_VDD"]), corner, args.jobs)
    line = Line.from_table(line_path)
    tdc = read_spacings(tdc_path)

    # fine step
    step, edge, c, f = figures.fine_step_tdc(line, tdc)
    print(f"# largest fine move: {edge} edge, C {c}, F {f} -> {f + 1}")
    # the fine step figures, ahead of the cold starts
    print_figures({"t_tdc_ps": tdc.step_ps, "zero_bin_ps": float(tdc.spacings[3]), "fine_step_tdc": step})
    out = {}

    # cold starts over the band
    results = {fclk: cold_start(line, tdc, float(fclk)) for fclk in SWEEP_MHZ}
    failed = {fclk: r["failure"] for fclk, r in results.items() if "failure" in r}
    first = results[LOCK_MHZ]
    print_start(first)
    for fclk, cause in failed.items():
        print(f"# {fclk} MHz: {cause}")

    if "failure" not in first:
        sequencer = first["sequencer"]
        c, f = sequencer.word
        out.update(lock_time_us=figures.lock_time_us(first["lock"], LOCK_MHZ), lock_updates=first["lock"],
                   lock_c=c, lock_f=f, kf_code=sequencer.kf_code, ncs=sequencer.ncs, ncs_fallback=int(sequencer.fallback))
    passed = [r for r in results.values() if "failure" not in r]
    if passed:
        top = max(passed, key=lambda r: r["bandwidth"])
        steps = {r["fclk"]: figures.handover_step_ps(line, r["sequencer"].ncs) + (r["sequencer"].ncs,) for r in passed}
        at = max(steps, key=lambda fclk: steps[fclk][0])
        step_ps, edge, c, f, c_after, ncs = steps[at]
        print(f"# largest hand-over step: {edge} edge, C {c} F {f} -> C {c_after} with N^cs {ncs} (lock at {at:.0f} MHz)")
        out["handover_step_ps"] = step_ps
        floor, best, out["handover_one_ncs_floor_ps"], one = figures.handover_floor_ps(line)
        print(f"# hand-over floor: N^cs {best} by coarse step, {one} for every step")
        out["handover_floor_ps"] = floor
        out.update(bandwidth_at_mhz=top["fclk"], loop_gain_at_top=top["gain"],
                   kf_error_max_pct=100 * max(abs(r["kf_error"]) for r in passed),
                   lock_updates_max=max(r["lock"] for r in passed),
                   ncs_fallbacks=sum(r["sequencer"].fallback for r in passed))
        if not failed:
            out["bandwidth_mhz"] = top["bandwidth"] / 1e6
    out.update(sweep_points=len(results), sweep_failures=len(failed))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# block runs {usage.ru_utime + usage.ru_stime:.0f} core-s, bench {time.time() - started:.0f} s wall")
    print_figures(out)
    # A failed start is the model's result, not a failed simulation: the bench ends normally, so that
    # signoff keeps the figures above, and lock_time_us (400 MHz) and bandwidth_mhz (every clock),
    # left unprinted, fail as rows without a value.
    if failed:
        print(f"model bench: {len(failed)} of {len(results)} cold starts failed, first at {min(failed)} MHz:"
              f" {failed[min(failed)]}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, blocks.BlockError, measure.MeasureError) as error:
        fail(str(error))
