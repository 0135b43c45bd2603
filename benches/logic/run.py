#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# run.py  Logic bench: cocotb and Icarus against the loop model
# ------------------------------------------------------------------------------------------------
"""Runs picoskew_ctrl in Icarus against the loop model of this corner's block runs; prints failures
and reset_unknown_outputs. Exits non-zero only when the bench can't run."""

import argparse
import json
import os
import pathlib
import resource
import shutil
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches" / "model"))
import blocks  # noqa: E402
import measure  # noqa: E402
from model import ModelError  # noqa: E402
from model.line import Line  # noqa: E402
from model.tdc import read_spacings  # noqa: E402
from model_bench import block_runs  # noqa: E402


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(2)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--line", help="a saved line table instead of the block runs (design runs)")
    parser.add_argument("--tdc", help="a saved TDC spacing file, with --line")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="block runs at once")
    parser.add_argument("--case", action="append", default=[], help="run only this case (repeatable)")
    parser.add_argument("--module", default=str(HERE / "bench.py"), help="the cocotb test module")
    parser.add_argument("--vcd", help="only the activity case: a VCD of picoskew_ctrl in lock, to this file")
    parser.add_argument("--out", help="the cocotb folder (default: cocotb in SIGNOFF_DIR, else build/logic_bench)")
    args = parser.parse_args()
    started = time.time()

    try:
        import cocotb
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        fail(f"cocotb is missing ({error}); python3 -m pip install cocotb")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"{tool} not found")

    # the corner's line and TDC: block runs, or saved tables
    corner = os.environ.get("SIGNOFF_CORNER", "saved")
    if args.line or args.tdc:
        if not (args.line and args.tdc):
            fail("--line and --tdc go together")
        line_path, tdc_path = pathlib.Path(args.line).resolve(), pathlib.Path(args.tdc).resolve()
        print(f"# saved block tables: {line_path}, {tdc_path}")
    else:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
        if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
            fail("SIGNOFF_DIR is not set: the block runs need signoff (or give --line and --tdc)")
        try:
            line_path, tdc_path = block_runs(folder, float(os.environ["SIGNOFF_VDD"]), corner, args.jobs)
        except (blocks.BlockError, measure.MeasureError, ModelError) as error:
            fail(f"block runs: {error}")
    try:
        Line.from_table(line_path)
        read_spacings(tdc_path)
    except ModelError as error:
        fail(str(error))

    default = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "cocotb" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic_bench"
    out = pathlib.Path(args.out or default).resolve()
    module = pathlib.Path(args.module).resolve()
    results = out / "results.jsonl"
    out.mkdir(parents=True, exist_ok=True)
    results.unlink(missing_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv")) + ([HERE / "activity.sv"] if args.vcd else [])
    runner = get_runner("icarus")
    if args.vcd:
        # cocotb passes vvp -none unless its own FST dump is on, which would silence the VCD
        plain = runner._test_command
        runner._test_command = lambda: [[("-vcd" if a == "-none" else a) for a in cmd] for cmd in plain()]
    try:
        runner.build(sources=sources, hdl_toplevel="picoskew_ctrl", build_dir=out / "sim_build", always=True,
                     timescale=("1ps", "1ps"), build_args=["-g2012"] + (["-s", "picoskew_activity"] if args.vcd else []),
                     log_file=out / "build.log")
    except Exception as error:      # the runner raises on a compile error
        fail(f"Icarus build failed ({error}); see {out / 'build.log'}")

    sys.path.insert(0, str(module.parent))
    environment = {"LOGIC_RESULTS": str(results), "LOGIC_CORNER": corner, "LOGIC_LINE": str(line_path),
                   "LOGIC_TDC": str(tdc_path), "LOGIC_CASES": ",".join(args.case),
                   "LOGIC_ACTIVITY": "1" if args.vcd else "",
                   "PYTHONPATH": os.pathsep.join([str(module.parent), str(HERE)])}
    try:
        runner.test(test_module=module.stem, hdl_toplevel="picoskew_ctrl", build_dir=out / "sim_build",
                    test_dir=out, extra_env=environment, results_xml=str(out / "results.xml"),
                    timescale=("1ps", "1ps"), log_file=out / "sim.log", pre_cmd=None,
                    plusargs=[f"+activity={pathlib.Path(args.vcd).resolve()}"] if args.vcd else [])
    except Exception as error:
        fail(f"simulation failed ({error}); see {out / 'sim.log'}")

    # every planned case must have reported
    entries = []
    try:
        entries = [json.loads(text) for text in results.read_text().splitlines() if text.strip()]
    except (OSError, json.JSONDecodeError) as error:
        fail(f"no readable results ({error}); see {out / 'sim.log'}")
    unknowns = next((e["reset_unknown_outputs"] for e in entries if "reset_unknown_outputs" in e), None)
    planned = next((e["plan"] for e in entries if "plan" in e), None)
    cases = [e for e in entries if "case" in e]
    if unknowns is None or planned is None or [e["case"] for e in cases] != planned:
        done = len(cases)
        fail(f"the simulation stopped after {done} of {len(planned or [])} cases; see {out / 'sim.log'}")

    failed = [e for e in cases if not e["passed"]]
    for e in cases:
        print(f"# {e['case']:<28s} {'passed' if e['passed'] else 'FAILED'}  {e['updates']:5d} updates  {e['summary']}")
        for note in e["notes"]:
            print(f"#   {note}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# corner {corner}: {len(cases)} cases, {len(cases) - len(failed)} passed; cocotb {cocotb.__version__}; "
          f"{time.time() - started:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} core-s in block runs and Icarus")
    if failed:
        print("# failed: " + ", ".join(e["case"] for e in failed))
    print(f"failures = {len(failed)}")
    print(f"reset_unknown_outputs = {unknowns}")


if __name__ == "__main__":
    main()
