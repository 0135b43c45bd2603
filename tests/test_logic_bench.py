# ------------------------------------------------------------------------------------------------
# test_logic_bench.py  Logic bench inputs and its mismatch check
# ------------------------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "logic" / "run.py"
LINE = CASES / "model_line_linear.txt"
TDC = CASES / "model_tdc_uniform.txt"
CASE = "cold_start_saved_500"

MUTANT = '''
import bench
from model.sequencer import Sequencer


class HoldOneMore(Sequencer):
    """The hold rule off by one: every code of steps 2 and 3 held one update longer."""

    def new_code(self, c, f, *args):
        super().new_code(c, f, *args)
        self.hold += 1


bench.SEQUENCER = HoldOneMore
from bench import logic_bench  # noqa: E402,F401
'''


def bench(tmp_path, *args, tables=(LINE, TDC)):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    table_args = ["--line", str(tables[0]), "--tdc", str(tables[1])] if tables else []
    done = subprocess.run([sys.executable, str(BENCH), "--out", str(tmp_path / "out"), *table_args, *args],
                          capture_output=True, text=True, cwd=ROOT, env=environment)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M))
    return done, figures


def test_bench_passes_a_case_with_the_model_as_it_stands(tmp_path):
    done, figures = bench(tmp_path, "--case", CASE)
    assert done.returncode == 0, done.stderr
    assert figures == {"failures": "0", "reset_unknown_outputs": "0"}
    # 824 + 320 C + 20 F ps against 2000 ps: C 2, F 26 or 27
    assert re.search(rf"^# {CASE} +passed .* C 2 F 2[67], line 0\.99\d T", done.stdout, re.M)


def test_bench_reports_a_model_rule_that_differs(tmp_path):
    (tmp_path / "mutant.py").write_text(MUTANT)
    done, figures = bench(tmp_path, "--case", CASE, "--module", str(tmp_path / "mutant.py"))
    assert done.returncode == 0, done.stderr
    assert figures["failures"] == "1"
    assert re.search(rf"^# {CASE} +FAILED", done.stdout, re.M)
    assert "updates differ from the model" in done.stdout


def test_bench_that_cannot_run_exits_non_zero(tmp_path):
    for args, tables in ((("--case", CASE), None),
                         (("--case", CASE, "--line", str(LINE)), None),
                         (("--case", CASE), (CASES / "blocks_garbled.txt", TDC)),
                         (("--case", CASE), (LINE, CASES / "model_tdc_garbled.txt")),
                         (("--case", "no_such_case"), (LINE, TDC))):
        done, figures = bench(tmp_path, *args, tables=tables)
        assert done.returncode != 0 and "failures" not in figures, args


def test_activity_dump_covers_1000_updates_in_lock(tmp_path):
    vcd = tmp_path / "lock.vcd"
    done, figures = bench(tmp_path, "--vcd", str(vcd))
    assert done.returncode == 0, done.stderr
    assert figures["failures"] == "0"
    text = vcd.read_text()
    assert "$scope module picoskew_ctrl $end" in text
    clock = re.search(r"^\$var wire 1 (\S+) ck_upd \$end$", text, re.M).group(1)
    rises = re.findall(rf"^1{re.escape(clock)}$", text, re.M)
    # the dump opens on an edge after lock (its first value) and ends with the run 1,000 updates later
    assert len(rises) == 1001
    assert int(re.search(r"^#(\d+)$", text, re.M).group(1)) > 100 * 13_333
