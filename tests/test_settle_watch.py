# ------------------------------------------------------------------------------------------------
# test_settle_watch.py  Known answers for the settling run's lock flag
# ------------------------------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
LOOP = HERE.parent / "benches" / "loop"
sys.path.insert(0, str(LOOP))
import loop     # noqa: E402
import measure  # noqa: E402


def run(tmp_path, **args):
    full = {"rise": [[400.0] * 64] * 8, "fall": [[400.0] * 64] * 8}
    loop.line_table_vh(tmp_path, full, {"rise": 50e-12, "fall": 50e-12}, loop.word_of(0, 30), 60e-12, 1 / 600e6)
    sources = [HERE.parent / "rtl" / "picoskew_track.sv", *(LOOP / name for name in
               ("track_cosim.v", "line_model.v", "settle_cosim.v", "settle_watch.v")), HERE / "cases" / "settle_watch_tb.sv"]
    vvp = tmp_path / "tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(tmp_path), "-s", "settle_watch_tb",
                            "-o", str(vvp), *map(str, sources)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", str(vvp), *(f"+{k}={v}" for k, v in args.items())], capture_output=True, text=True)
    rows = [tuple(map(int, m)) for m in re.findall(r"update (\d+) e (-?\d+) joint (\d+) settled (\d)", done.stdout)]
    assert len(rows) == 80
    return rows


def first_lock(rows):
    """The bench's rule on the same updates: the first update whose last 16, the preset edge's
    (update 1) excepted, hold |e| <= 1 and joint codes within two."""
    judged = rows[1:]
    for k in range(15, len(judged)):
        e = [r[1] for r in judged[k - 15:k + 1]]
        if measure.lock_state(e, [r[2] for r in judged[k - 15:k + 1]], 16):
            return judged[k][0]
    return None


def flag_rise(rows):
    return next((r[0] for r in rows if r[3] == 1), None)


def test_flag_rises_where_the_bench_rule_first_holds(tmp_path):
    rows = run(tmp_path)
    expected = first_lock(rows)
    assert expected is not None and flag_rise(rows) == expected
    # the +1 readings walk the word: a flag on |e| alone would have risen at update 17
    assert expected > 17
    assert all(r[3] == 1 for r in rows if r[0] >= expected)


def test_a_reading_of_two_restarts_the_run_either_way(tmp_path):
    quiet = run(tmp_path, late=1)
    assert flag_rise(quiet) == first_lock(quiet) == 17
    late = run(tmp_path, late=1, bad=12)
    assert flag_rise(late) == first_lock(late) == 12 + 16
    early = run(tmp_path, late=1, bad=3)
    assert flag_rise(early) == first_lock(early) == 3 + 16
