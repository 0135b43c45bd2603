#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# flow.py  Flow bench: picoskew_ctrl through ORFS on ihp-sg13g2
# ------------------------------------------------------------------------------------------------
"""The logic's activity in lock at tt, the stock flow to a routed block, then its slack at slow
and fast, its routing violations and its power at typical. Exits non-zero when a step fails."""

import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))
sys.path.insert(0, str(HERE))
import activity  # noqa: E402
import blocks  # noqa: E402
import measure  # noqa: E402
import reports  # noqa: E402
from model import ModelError  # noqa: E402
from model_bench import block_runs  # noqa: E402

THREADS = 2
PLATFORM_LIB = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_{}.lib"
LIBERTY = {"SLOW": "slow_1p08V_125C", "FAST": "fast_1p32V_m40C", "TYP": "typ_1p20V_25C"}


def fail(message):
    print(f"flow bench: {message}", file=sys.stderr)
    sys.exit(2)


def run(command, log, **options):
    with open(log, "w") as out:
        code = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **options).returncode
    if code:
        tail = "".join(open(log).readlines()[-15:])
        fail(f"{command[0]} stopped with code {code}; see {log}\n{tail}")


# ================================================================================================
# Activity: the logic bench's harness held in lock, dumped from the locked output's rise
# ================================================================================================

def lock_vcd(folder, line_path, tdc_path):
    from cocotb_tools.runner import Icarus, get_results

    class DumpingIcarus(Icarus):
        # the runner passes -none, which silences $dumpvars, unless it dumps FST for itself
        def _test_command(self):
            return [[arg for arg in command if arg != "-none"] for command in super()._test_command()]

    folder.mkdir(parents=True, exist_ok=True)
    runner = DumpingIcarus()
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [HERE / "lock_dump.v"]
    try:
        runner.build(sources=sources, hdl_toplevel="picoskew_ctrl", build_dir=folder / "sim_build", always=True,
                     timescale=("1ps", "1ps"), build_args=["-g2012", "-s", "lock_dump"],
                     log_file=folder / "build.log")
        results = runner.test(test_module="lock_run", hdl_toplevel="picoskew_ctrl", build_dir=folder / "sim_build",
                              test_dir=folder, timescale=("1ps", "1ps"), log_file=folder / "sim.log",
                              extra_env={"LOGIC_LINE": str(line_path), "LOGIC_TDC": str(tdc_path)})
        tests, failed = get_results(results)
    except Exception as error:      # the runner raises on a compile error or a crash
        fail(f"lock run failed ({error}); see {folder}")
    if tests != 1 or failed:
        fail(f"lock run: {failed} of {tests} tests failed; see {folder / 'sim.log'}")
    vcd = folder / "lock.vcd"
    if not vcd.is_file():
        fail(f"lock run wrote no {vcd}")
    return vcd


# ================================================================================================
# Bench
# ================================================================================================

def main():
    started = time.time()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        fail("SIGNOFF_DIR is not set: the block runs need signoff")
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    for tool in ("iverilog", "vvp", "yosys", "openroad", "make"):
        if not shutil.which(tool):
            fail(f"{tool} not found")
    if not (flow_home / "Makefile").is_file():
        fail(f"no ORFS Makefile under {flow_home}")

    # line and TDC tables at this corner, then the lock run
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        line_path, tdc_path = block_runs(folder, float(os.environ["SIGNOFF_VDD"]), corner, THREADS)
    except (blocks.BlockError, measure.MeasureError, ModelError, KeyError) as error:
        fail(f"block runs: {error}")
    vcd = lock_vcd(folder / "lock", line_path, tdc_path)
    lock_minutes = (time.time() - started) / 60

    # the stock flow, synthesis to the final database
    work = folder / "orfs"
    work.mkdir(exist_ok=True)
    environment = dict(os.environ, FLOW_DIR=str(HERE), RTL_DIR=str(ROOT / "rtl"), TMPDIR="/tmp",
                       NUM_CORES=str(THREADS), WORK_HOME=str(work))
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={work}"],
        work / "make.log", cwd=work, env=environment)
    results = work / "results" / "ihp-sg13g2" / "picoskew_ctrl" / "base"
    drc_report = work / "reports" / "ihp-sg13g2" / "picoskew_ctrl" / "base" / "5_route_drc.rpt"
    for needed in (results / "6_final.odb", results / "6_final.spef", results / "6_final.v", drc_report):
        if not needed.is_file():
            fail(f"the flow left no {needed}")
    flow_minutes = (time.time() - started) / 60 - lock_minutes

    # register activity in the final netlist's names
    try:
        counts, window_ps = activity.read_vcd(vcd, "picoskew_ctrl")
        lines, (mapped, total) = activity.tcl(counts, window_ps, (results / "6_final.v").read_text())
    except activity.ActivityError as error:
        fail(f"activity: {error}")
    (folder / "activity.tcl").write_text("\n".join(lines) + "\n")

    # slack, antennas and power in one OpenROAD session
    environment.update(FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_SDC=str(HERE / "picoskew_ctrl.sdc"), FLOW_ACTIVITY=str(folder / "activity.tcl"),
                       FLOW_VCD=str(vcd))
    environment.update({f"{key}_LIB_FILES": str(flow_home / PLATFORM_LIB.format(name)) for key, name in LIBERTY.items()})
    run(["openroad", "-no_splash", "-exit", str(HERE / "report.tcl")], folder / "report.log", env=environment)
    try:
        found = reports.figures((folder / "report.log").read_text(), drc_report.read_text())
    except reports.ReportError as error:
        fail(f"{folder / 'report.log'}: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# lock run: {window_ps / 1e3:.1f} ns in lock at a 75 MHz ck_upd, {mapped} of {total} registers annotated")
    print(f"# {(time.time() - started) / 60:.1f} min wall (block runs and lock run {lock_minutes:.1f}, "
          f"flow {flow_minutes:.1f}), {(usage.ru_utime + usage.ru_stime) / 60:.1f} core-minutes")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
