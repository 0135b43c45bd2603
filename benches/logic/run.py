#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# run.py  Logic bench: cocotb and Icarus against the loop model
# ------------------------------------------------------------------------------------------------
"""Runs picoskew_ctrl in Icarus against the loop model at every case; prints failures and
reset_unknown_outputs. Exits non-zero only when the bench can't run."""

import argparse
import json
import os
import pathlib
import shutil
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TIMEOUT_S = 1800     # a guard against a hung simulator; the cases themselves are counted in updates


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(2)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default=str(ROOT / "model" / "params"), help="folder of the corners' parameter files")
    parser.add_argument("--case", action="append", default=[], help="run only this case (repeatable)")
    parser.add_argument("--module", default=str(HERE / "bench.py"), help="the cocotb test module")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic_bench"))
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

    out = pathlib.Path(args.out).resolve()
    module = pathlib.Path(args.module).resolve()
    results = out / "results.jsonl"
    out.mkdir(parents=True, exist_ok=True)
    results.unlink(missing_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel="picoskew_ctrl", build_dir=out / "sim_build", always=True,
                     timescale=("1ps", "1ps"), build_args=["-g2012"], log_file=out / "build.log")
    except Exception as error:      # the runner raises on a compile error
        fail(f"Icarus build failed ({error}); see {out / 'build.log'}")

    sys.path.insert(0, str(module.parent))
    environment = {"LOGIC_RESULTS": str(results), "LOGIC_PARAMS": str(pathlib.Path(args.params).resolve()),
                   "LOGIC_CASES": ",".join(args.case), "PYTHONPATH": os.pathsep.join([str(module.parent), str(HERE)])}
    try:
        runner.test(test_module=module.stem, hdl_toplevel="picoskew_ctrl", build_dir=out / "sim_build",
                    test_dir=out, extra_env=environment, results_xml=str(out / "results.xml"),
                    timescale=("1ps", "1ps"), log_file=out / "sim.log", pre_cmd=None)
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
    print(f"# {len(cases)} cases, {len(cases) - len(failed)} passed; cocotb {cocotb.__version__}; "
          f"{time.time() - started:.0f} s wall")
    if failed:
        print("# failed: " + ", ".join(e["case"] for e in failed))
    print(f"failures = {len(failed)}")
    print(f"reset_unknown_outputs = {unknowns}")


if __name__ == "__main__":
    main()
