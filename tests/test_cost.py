# ------------------------------------------------------------------------------------------------
# test_cost.py  Tests of the bench cost line and CI's cost table
# ------------------------------------------------------------------------------------------------
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
CASES = HERE / "cases"
COST = HERE.parent / "benches" / "cost.py"
sys.path.insert(0, str(HERE.parent / "benches"))
import cost  # noqa: E402

BURN = "import time\nt = time.process_time()\nwhile time.process_time() - t < {cpu}: pass\ntime.sleep({idle})\nraise SystemExit({code})"


def run_cost(cpu, idle, code=0):
    done = subprocess.run([sys.executable, str(COST), "run", sys.executable, "-c", BURN.format(cpu=cpu, idle=idle, code=code)],
                          capture_output=True, text=True)
    return done.returncode, done.stdout.strip().splitlines()[-1]


# ---- the cost line of one command

def test_run_known_core_and_wall():
    code, line = run_cost(cpu=0.6, idle=0.6)
    found = cost.COST_LINE.match(line)
    assert code == 0 and found
    wall, core = float(found.group(1)) * 60, float(found.group(2)) * 60
    # core counts the burnt 0.6 s and not the idle 0.6 s; wall counts both
    assert 0.55 <= core <= 0.9
    assert 1.15 <= wall <= 1.8


def test_run_keeps_the_exit_status():
    code, line = run_cost(cpu=0.0, idle=0.0, code=3)
    assert code == 3 and cost.COST_LINE.match(line)


def test_run_without_command_fails():
    done = subprocess.run([sys.executable, str(COST), "run"], capture_output=True, text=True)
    assert done.returncode != 0


# ---- the table over signoff's folders

def place(build, rel, case, command="cd x && bash -e -o pipefail -c 'python3 benches/cost.py run python3 benches/x.py'",
          name="command.log"):
    """A run folder as signoff leaves it: its log and the command file beside it."""
    folder = build / rel
    folder.mkdir(parents=True)
    (folder / f"{name}.cmd").write_text(command + "\n")
    shutil.copy(CASES / case, folder / name)
    return folder / name


def test_table_sums_runs_by_bench(tmp_path):
    build = tmp_path / "signoff"
    place(build, "picoskew/spec/path90/tt_400", "cost_command_run.log")
    place(build, "picoskew/spec/path90/ss_400", "cost_command_run.log")
    place(build, "picoskew/spec/seg/tt", "cost_command_run.log")
    place(build, "picoskew/faults/loss_only_after_lock/run/spec/logic/tt", "cost_command_run.log")
    # a bench's own ngspice log without signoff's command file is not a run
    (build / "picoskew/spec/seg/tt/block_line").mkdir()
    (build / "picoskew/spec/seg/tt/block_line/line.log").write_text("no cost here\n")
    (build / "picoskew/spec/seg/tt/block_line/command.log").write_text("no cost here\n")
    runs = cost.bench_runs(build)
    assert sorted(runs) == ["faults", "path90", "seg"]
    assert len(runs["path90"]) == 2
    assert sum(r[1] for r in runs["path90"]) == pytest.approx(19.0)
    text = "\n".join(cost.table(runs))
    assert "| path90 | 2 | 6.2 | 12.5 | 19.0 |" in text
    assert "| path90 | 19.0 | 20 | yes |" in text
    assert "| in all | 38.0 |" in text


@pytest.mark.parametrize("order", [(1.0, 4.0), (4.0, 1.0)])
def test_longest_run_either_order(tmp_path, order):
    build = tmp_path / "signoff"
    for n, wall in enumerate(order):
        log = place(build, f"picoskew/spec/loop/tt_{n}", "cost_command_run.log")
        log.write_text(f"# cost: wall_minutes {wall:.3f} core_minutes {2 * wall:.3f}\n")
    text = "\n".join(cost.table(cost.bench_runs(build)))
    assert "| loop | 2 | 4.0 | 5.0 | 10.0 |" in text


def test_deck_run_takes_its_wall_time(tmp_path):
    build = tmp_path / "signoff"
    log = place(build, "fine/spec/fine_ab/tt", "cost_deck_run.log",
                command="cd x && stdbuf -oL ngspice -b /x/spec/fine_ab/tt/run.sp", name="run.log")
    start = (log.parent / "run.log.cmd").stat().st_mtime
    os.utime(log, (start + 90, start + 90))
    wall, core, kind, _ = cost.bench_runs(build)["fine_ab"][0]
    assert kind == "deck" and wall == pytest.approx(1.5) and core == pytest.approx(1.5)


def test_garbled_cost_line_fails(tmp_path):
    build = tmp_path / "signoff"
    place(build, "picoskew/spec/seg/tt", "cost_garbled_run.log")
    with pytest.raises(cost.CostError, match="garbled"):
        cost.bench_runs(build)


def test_command_run_without_cost_line_fails(tmp_path):
    build = tmp_path / "signoff"
    place(build, "picoskew/spec/seg/tt", "cost_deck_run.log")
    with pytest.raises(cost.CostError, match="no cost line"):
        cost.bench_runs(build)


def test_run_log_of_no_deck_without_cost_line_fails(tmp_path):
    build = tmp_path / "signoff"
    place(build, "picoskew/spec/seg/tt", "cost_deck_run.log", name="run.log")
    with pytest.raises(cost.CostError, match="no cost line"):
        cost.bench_runs(build)


def test_no_runs_fail(tmp_path):
    with pytest.raises(cost.CostError):
        cost.bench_runs(tmp_path / "missing")
    (tmp_path / "signoff" / "picoskew").mkdir(parents=True)
    with pytest.raises(cost.CostError):
        cost.bench_runs(tmp_path / "signoff")
