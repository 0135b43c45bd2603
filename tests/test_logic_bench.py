# ------------------------------------------------------------------------------------------------
# test_logic_bench.py  Logic bench parameters and its mismatch check
# ------------------------------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import ModelError, params  # noqa: E402
from model.line import Line  # noqa: E402

CASES = ROOT / "tests" / "cases"
GENERATOR = ROOT / "benches" / "logic" / "params.py"
BENCH = ROOT / "benches" / "logic" / "run.py"
CASE = "cold_start_tt_500"


# ---- parameter files

def model_run(folder, corner="tt"):
    """A model bench run folder holding the known-answer line table and TDC spacings."""
    tables = folder / "spec" / "model" / corner
    (tables / "block_line").mkdir(parents=True)
    (tables / "block_tdc").mkdir(parents=True)
    shutil.copy(CASES / "model_line_linear.txt", tables / "block_line" / "line_table.txt")
    shutil.copy(CASES / "model_tdc_uniform.txt", tables / "block_tdc" / "tdc_spacings.txt")
    return folder


def generate(run, out, corner="tt"):
    return subprocess.run([sys.executable, str(GENERATOR), "--corner", corner, "--run", str(run), "--out", str(out)],
                          capture_output=True, text=True)


def test_parameter_file_reads_back_as_its_tables(tmp_path):
    out = tmp_path / "tt.txt"
    done = generate(model_run(tmp_path / "run"), out)
    assert done.returncode == 0, done.stderr
    first = out.read_text().splitlines()[:4]
    assert "tt.txt" in first[1] and "benches/logic/params.py" in first[3] and str(tmp_path / "run") in first[3]
    line, tdc = params.read(out)
    table = Line.from_table(CASES / "model_line_linear.txt")
    assert line.rise(3, 17) == pytest.approx(4 * (206 + 80 * 3 + 5 * 17))
    assert line.fall(5, 40) == pytest.approx(table.fall(5, 40)) and line.fall(5, 40) != line.rise(5, 40)
    assert list(tdc.spacings) == [40.0] * 7


@pytest.mark.parametrize("name", ["logic_params_garbled.txt", "logic_params_short.txt", "no_such_file.txt"])
def test_garbled_or_missing_parameter_file_fails(name):
    with pytest.raises(ModelError):
        params.read(CASES / name)


def test_generator_fails_without_the_run_tables(tmp_path):
    done = generate(tmp_path / "empty", tmp_path / "tt.txt")
    assert done.returncode != 0 and not (tmp_path / "tt.txt").exists()


# ---- the bench

MUTANT = '''
import bench
from model.sequencer import Sequencer


class HoldThree(Sequencer):
    """The hold-two rule off by one: every code of steps 2 and 3 held three updates."""

    def new_code(self, c, f):
        super().new_code(c, f)
        self.hold += 1


bench.SEQUENCER = HoldThree
from bench import logic_bench  # noqa: E402,F401
'''


def bench(tmp_path, *args):
    done = subprocess.run([sys.executable, str(BENCH), "--out", str(tmp_path / "out"), *args],
                          capture_output=True, text=True, cwd=ROOT)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M))
    return done, figures


def test_bench_passes_a_case_with_the_model_as_it_stands(tmp_path):
    done, figures = bench(tmp_path, "--case", CASE)
    assert done.returncode == 0, done.stderr
    assert figures == {"failures": "0", "reset_unknown_outputs": "0"}


def test_bench_reports_a_model_rule_that_differs(tmp_path):
    (tmp_path / "mutant.py").write_text(MUTANT)
    done, figures = bench(tmp_path, "--case", CASE, "--module", str(tmp_path / "mutant.py"))
    assert done.returncode == 0, done.stderr
    assert figures["failures"] == "1"
    assert re.search(rf"^# {CASE} +FAILED", done.stdout, re.M)
    assert "updates differ from the model" in done.stdout


def test_bench_that_cannot_run_exits_non_zero(tmp_path):
    done, figures = bench(tmp_path, "--case", CASE, "--params", str(tmp_path / "none"))
    assert done.returncode != 0 and "failures" not in figures
    done, figures = bench(tmp_path, "--case", "no_such_case")
    assert done.returncode != 0 and "failures" not in figures
