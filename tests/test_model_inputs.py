# ------------------------------------------------------------------------------------------------
# test_model_inputs.py  Model inputs, fine step and the model bench's exit
# ------------------------------------------------------------------------------------------------

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import ModelError, figures  # noqa: E402
from model.line import Line  # noqa: E402
from model.tdc import Tdc, read_spacings  # noqa: E402

CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "model" / "model_bench.py"
LINE = CASES / "model_line_linear.txt"
TDC = CASES / "model_tdc_uniform.txt"


# ---- block tables

def test_linear_table_reads_as_its_equation():
    line = Line.from_table(LINE)
    assert line.rise(3, 21) == pytest.approx(4 * (206 + 3 * 80 + 21 * 5))
    assert line.fall(7, 63) == pytest.approx(4 * (209 + 7 * 80 + 63 * 5))
    assert line.n0_high_ps(2000) == pytest.approx(1000)


@pytest.mark.parametrize("path", ["blocks_garbled.txt", "model_line_missing_code.txt", "no_such_table.txt"])
def test_garbled_or_missing_line_table_fails(path):
    with pytest.raises(ModelError):
        Line.from_table(CASES / path)


def test_spacing_file_reads_back():
    tdc = read_spacings(TDC)
    assert tdc.step_ps == 40 and list(tdc.thresholds) == [140, 100, 60, 20, -20, -60, -100, -140]


@pytest.mark.parametrize("path", ["model_tdc_garbled.txt", "model_tdc_short.txt", "model_tdc_negative.txt", "no_such_file.txt"])
def test_garbled_or_missing_spacing_file_fails(path):
    with pytest.raises(ModelError):
        read_spacings(CASES / path)


def test_line_with_a_non_finite_delay_fails():
    rise = np.full((8, 64), 300.0)
    rise[2, 5] = np.nan
    with pytest.raises(ModelError):
        Line(rise, rise)


# ---- fine step: the worst move, wherever it lies

def line_with_moves(rise_step, fall_step, worst_c):
    """Segment steps of rise_step and fall_step ps a code, the rise's 1.5 times larger at worst_c."""
    c = np.arange(8)[:, None]
    f = np.arange(64)[None, :]
    rise = 250.0 + 80 * c + rise_step * f
    fall = 250.0 + 80 * c + fall_step * f
    rise[worst_c] = 250 + 80 * worst_c + 1.5 * rise_step * np.arange(64)
    return Line(rise, fall)


def test_fine_step_is_the_whole_line_move_in_tdc_steps():
    step, edge, c, f = figures.fine_step_tdc(Line.linear(206, 80, 5), Tdc.uniform(40))
    assert step == pytest.approx(0.5) and edge == "rise"


def test_fine_step_picks_the_worst_in_both_orders():
    tdc = Tdc.uniform(40)
    # rise worse (6 x 1.5 = 9 ps a code at C 2) than fall (8 ps), then fall worse (10 ps)
    assert figures.fine_step_tdc(line_with_moves(6, 8, 2), tdc)[:3] == (pytest.approx(0.9), "rise", 2)
    assert figures.fine_step_tdc(line_with_moves(6, 10, 5), tdc)[:2] == (pytest.approx(1.0), "fall")
    assert figures.fine_step_tdc(line_with_moves(6, 4, 5), tdc)[:3] == (pytest.approx(0.9), "rise", 5)


# ---- hand-over step

def line_with_coarse_steps(rise_steps, fall_steps):
    """Segment delays 250 + 5 F ps above coarse steps of the given sizes (ps), rise and fall."""
    f = 5.0 * np.arange(64)[None, :]
    rise = 250 + np.concatenate([[0], np.cumsum(rise_steps)])[:, None] + f
    fall = 250 + np.concatenate([[0], np.cumsum(fall_steps)])[:, None] + f
    return Line(rise, fall)


def test_hand_over_step_is_the_coarse_step_less_n_cs_fine_steps():
    assert figures.handover_step_ps(Line.linear(206, 80, 5), 16)[0] == pytest.approx(0.0)
    assert figures.handover_step_ps(Line.linear(206, 80, 5), 15)[0] == pytest.approx(5.0)
    assert figures.handover_step_ps(Line.linear(206, 80, 5), 18)[0] == pytest.approx(10.0)


def test_hand_over_step_picks_the_worst_step_in_both_orders():
    even = [80] * 7
    # the first coarse step long (90 ps), then a later one longer still (93 ps), then the fall's
    assert figures.handover_step_ps(line_with_coarse_steps([90] + even[1:], even), 16)[:3] == (pytest.approx(10), "rise", 0)
    worst = figures.handover_step_ps(line_with_coarse_steps([90] + even[1:5] + [93, 80], even), 16)
    assert worst[0] == pytest.approx(13) and worst[1] == "rise" and {worst[2], worst[4]} == {5, 6}
    worst = figures.handover_step_ps(line_with_coarse_steps([93] + even[1:5] + [90, 80], even), 16)
    assert worst[0] == pytest.approx(13) and {worst[2], worst[4]} == {0, 1}
    assert figures.handover_step_ps(line_with_coarse_steps(even, [80] * 3 + [68] + [80] * 3), 16)[:2] == (pytest.approx(12), "fall")


@pytest.mark.parametrize("ncs", [0, -3, 64, 16.0, None])
def test_hand_over_step_needs_a_whole_n_cs(ncs):
    with pytest.raises(ModelError):
        figures.handover_step_ps(Line.linear(206, 80, 5), ncs)


def test_hand_over_floor_takes_the_best_n_cs_of_each_step_and_of_all():
    even = [80] * 7
    assert figures.handover_floor_ps(Line.linear(206, 80, 5)) == (pytest.approx(0), [16] * 7, pytest.approx(0), 16)
    # a first step of 100 ps: 20 codes there alone, one N^cs of 18 splits it 10 ps each way
    floor, best, one, one_ncs = figures.handover_floor_ps(line_with_coarse_steps([100] + even[1:], [100] + even[1:]))
    assert (floor, best, one, one_ncs) == (pytest.approx(0), [20] + [16] * 6, pytest.approx(10), 18)


def test_hand_over_floor_in_both_orders_and_on_the_fall():
    even = [80] * 7
    steps = [93] + even[1:5] + [81, 80]
    assert figures.handover_floor_ps(line_with_coarse_steps(steps, steps))[:2] == (pytest.approx(2), [19] + [16] * 6)
    steps = [81] + even[1:5] + [93, 80]
    assert figures.handover_floor_ps(line_with_coarse_steps(steps, steps))[:2] == (pytest.approx(2), [16] * 5 + [19, 16])
    # the rise wants 16 codes at step 3 and the fall 14: 15 leaves 5 ps on each
    floor, best, _, _ = figures.handover_floor_ps(line_with_coarse_steps(even, even[:3] + [70] + even[4:]))
    assert floor == pytest.approx(5) and best[3] == 15


@pytest.mark.parametrize("k, ncs", [(0, 0), (0, 16.0), (0, None), (7, 16), (-1, 16)])
def test_crossing_step_needs_a_whole_n_cs_and_a_coarse_step(k, ncs):
    with pytest.raises(ModelError):
        figures.crossing_step_ps(Line.linear(206, 80, 5), k, ncs)


# ---- the bench

def bench(*args, env=None):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environment.update(env or {})
    return subprocess.run([sys.executable, str(BENCH), *args], capture_output=True, text=True, env=environment, cwd=ROOT)


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line and not line.startswith("#")}


def test_bench_prints_the_known_figures():
    done = bench("--line", str(LINE), "--tdc", str(TDC))
    assert done.returncode == 0, done.stderr
    out = figures_of(done.stdout)
    assert out["fine_step_tdc"] == pytest.approx(0.5)
    assert out["lock_time_us"] == pytest.approx(2.26)
    # K 0.5 exactly, K^f 63/128, g/K^f round(4096 / 63) = 65/256: G = 0.127, two updates of delay
    g = 0.5 * 65 / 256
    c = (2 * (1 + g) - math.sqrt(4 * (1 + g) ** 2 - 16 * g * (2 - 2 * g - g * g))) / (8 * g)
    assert out["bandwidth_mhz"] == pytest.approx(math.acos(c) / (2 * math.pi) * 75, rel=1e-4)
    assert out["loop_gain_at_top"] == pytest.approx(g, rel=1e-4)
    assert out["handover_step_ps"] == pytest.approx(0.0)      # 80 ps = 16 x 5 ps at every coarse code
    assert out["sweep_failures"] == 0 and out["sweep_points"] == 101


@pytest.mark.parametrize("tdc", ["model_tdc_garbled.txt", "no_such_file.txt"])
def test_bench_fails_on_a_bad_table(tdc):
    done = bench("--line", str(LINE), "--tdc", str(CASES / tdc))
    assert done.returncode != 0
    assert "fine_step_tdc" not in done.stdout


def test_bench_fails_on_a_bad_line_table():
    done = bench("--line", str(CASES / "blocks_garbled.txt"), "--tdc", str(TDC))
    assert done.returncode != 0


def test_bench_fails_without_its_run_folder():
    assert bench().returncode != 0


def test_a_failed_cold_start_leaves_its_rows_unprinted():
    # the line reaches T = 2500 ps only above C 7: cal_fail at 400 MHz, so no lock time and no
    # bandwidth, rows that then fail without a value; the bench itself ran to its end
    done = bench("--line", str(CASES / "model_line_short.txt"), "--tdc", str(TDC))
    assert done.returncode == 0, done.stderr
    assert "lock_time_us" not in done.stdout and "bandwidth_mhz" not in done.stdout
    assert figures_of(done.stdout)["sweep_failures"] > 0
    assert "cold starts failed" in done.stderr


def test_bench_prints_the_fine_step_when_every_cold_start_fails():
    # 4 x 11 ps a code against 40 ps: K^f past its window at every clock; the fine step row is
    # judged on its figure, and the rows of the starts have none
    done = bench("--line", str(CASES / "model_line_steep.txt"), "--tdc", str(TDC))
    assert done.returncode == 0, done.stderr
    out = figures_of(done.stdout)
    assert out["fine_step_tdc"] == pytest.approx(1.1)
    assert out["sweep_failures"] == 101 and "lock_time_us" not in out and "handover_step_ps" not in out


def test_a_start_the_model_cannot_run_fails_that_start_only():
    # the fall grows 15 ps a code: n4's high pulse outlasts the period at some clocks, and those
    # starts fail without stopping the others or the figures
    done = bench("--line", str(CASES / "model_line_slow_fall.txt"), "--tdc", str(TDC))
    assert done.returncode == 0, done.stderr
    out = figures_of(done.stdout)
    assert out["fine_step_tdc"] == pytest.approx(1.5)
    assert 0 < out["sweep_failures"] < out["sweep_points"] == 101
    assert "n4's high pulse" in done.stdout
