# ------------------------------------------------------------------------------------------------
# test_retime.py  Known answers for the retime bench's plan and window measurement
# ------------------------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import blocks  # noqa: E402
import measure  # noqa: E402
import retime  # noqa: E402
import retime_post as post  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.2
T = 1e-9
EDGE = 20e-12


def linear(ncs_true=20.0, df=4.0, d0=200.0, fall_extra=2.0):
    """A full table with D = d0 + C ncs df + F df (ps), fall a fixed amount slower."""
    rise = [[d0 + c * ncs_true * df + f * df for f in range(64)] for c in range(8)]
    return {"rise": rise, "fall": [[d + fall_extra for d in row] for row in rise]}


# ---- plan

def test_longest_is_reach_codes_above_lock():
    assert post.longest(linear(), (2, 30), 20) == ((2, 38), "8 codes above lock")


def test_longest_hands_over_past_55():
    # 50 + 8 = 58 > 55: one coarse code up, 58 - 20 = 38
    assert post.longest(linear(), (2, 50), 20) == ((3, 38), "hand-over within reach")
    assert post.longest(linear(), (2, 50), 18) == ((3, 40), "hand-over within reach")


def test_longest_in_the_top_row_stops_at_63():
    assert post.longest(linear(), (7, 60), 20) == ((7, 63), "8 codes above lock")


def test_hand_overs_cross_every_boundary_both_ways():
    events = {label: (a, b) for label, a, b in post.hand_overs(20)}
    assert len(events) == 14
    assert events["up3"] == ((3, 55), (4, 36))
    assert events["down3"] == ((4, 8), (3, 27))


def test_walk_reaches_the_longest_code_and_never_jumps_shorter():
    full = linear()
    fit = blocks.derive(full, 1.0, 1e6 / 600)
    assert (fit["c"], fit["f"]) == (0, 54)
    loads, far = post.walk(full, (0, 54), 20)
    assert far == (1, 42)
    labels = [label for _, label in loads]
    assert {"down0", "down1", "up0", "lock", "longest"} <= set(labels)
    assert "up1" not in labels and "down2" not in labels
    reach = post.delay(full, far)
    for (prev, _), (code, label) in zip(loads, loads[1:]):
        assert post.delay(full, code) <= reach + 4.0 + 1e-9
        if label == "jump":
            assert post.delay(full, code) >= post.delay(full, prev) - 8.0
        else:
            assert abs(post.delay(full, code) - post.delay(full, prev)) <= 8.0
    assert loads[-3:] == [((1, 36), "up0"), ((1, 42), "jump"), ((1, 43), "longest")]


def test_walk_keeps_to_the_long_side_of_the_lock_when_asked():
    full = linear()
    loads, _ = post.walk(full, (0, 54), 20, shortest_ps=post.delay(full, (0, 54)))
    assert [label for _, label in loads if label not in ("start", "jump")] == ["lock", "up0", "longest"]


def test_sequence_runs_the_shorter_event_first_and_jumps_between():
    full = linear()
    events = [("up0", (0, 55), (1, 36)), ("lock", (0, 30), (0, 31))]
    assert post.sequence(full, events) == [((0, 30), "start"), ((0, 31), "lock"), ((0, 55), "jump"),
                                           ((1, 36), "up0")]
    assert post.sequence(full, events[::-1]) == post.sequence(full, events)

def test_word_value_reads_the_code_back():
    for code in [(0, 0), (5, 37), (7, 63)]:
        assert measure.code_of(retime.word(code)) == code


# ---- synthetic run: period 1 ns, n0 rises at k + 0.1 ns, delay 0.2 ns, load edge on n1 falling

def ramp(t, edges, start):
    """A rail-to-rail wave from level start, switching at each edge time (EDGE wide, centred)."""
    v = np.full_like(t, VDD * start)
    level = start
    for when in edges:
        level = 1 - level
        a, b = when - EDGE / 2, when + EDGE / 2
        k = t >= a
        v[k] = VDD * np.where(t[k] >= b, level, (1 - level) + (2 * level - 1) * (t[k] - a) / EDGE)
    return v


def synthetic(words, loads_at, settle, n1_fall_shift=0.0, glitch=None, q_delay=100e-12, ck_delay=0.0):
    """Waveforms of seven periods with the register holding words[p] after period p's edge.

    settle[p]: select delay after period p's load edge (ck rising, ck_delay after n1 falls). words
    changes only where loads_at says.
    """
    t = np.arange(0, 8 * T, 1e-12)
    n0_edges = sorted([k * T + 0.1e-9 for k in range(8)] + [k * T + 0.6e-9 for k in range(8)])
    n1_edges = sorted([k * T + 0.3e-9 for k in range(8)] + [k * T + 0.8e-9 + n1_fall_shift for k in range(8)])
    if glitch:
        n1_edges = sorted(n1_edges + [glitch, glitch + 50e-12])
    ck_edges = sorted([k * T + 0.3e-9 for k in range(8)] + [k * T + 0.8e-9 + ck_delay for k in range(8)])
    cols = {"n0": (t, ramp(t, n0_edges, 0)), "n1": (t, ramp(t, n1_edges, 0)), "ck": (t, ramp(t, ck_edges, 1))}
    for b in range(20):
        edges = [p * T + 0.8e-9 + ck_delay + q_delay for p in loads_at
                 if (words[p] >> b) & 1 != (words[p - 1] >> b) & 1]
        cols[f"q{b}"] = (t, ramp(t, edges, (words[0] >> b) & 1))
        if b < 3:
            cols[f"qb{b}"] = (t, ramp(t, edges, 1 - (words[0] >> b) & 1))
    for k in range(1, 9):
        edges = []
        for p in loads_at:
            was, now = measure.code_of(words[p - 1])[0] == k - 1, measure.code_of(words[p])[0] == k - 1
            if was != now:
                edges.append(p * T + 0.8e-9 + ck_delay + settle[p])
        cols[f"sel{k}"] = (t, ramp(t, edges, int(measure.code_of(words[0])[0] == k - 1)))
    return cols


A, B, C = retime.word((0, 0)), retime.word((1, 0)), retime.word((2, 4))
WORDS = [A, A, B, B, C, C, C, C]


def run_judge(cols, plan=None, enabled=None, pulses_from=None):
    plan = WORDS[1:6] if plan is None else plan
    return post.judge(cols, VDD, T, plan, 1, enabled, pulses_from)


@pytest.mark.parametrize("first, second", [(250e-12, 150e-12), (150e-12, 250e-12)])
def test_window_is_the_worst_of_both_loads_in_either_order(first, second):
    result = run_judge(synthetic(WORDS, [2, 4], {2: first, 4: second}))
    # load at p + 0.8 ns, next n0 rise at p + 1.1 ns; a select settles 8 ps after its 50 % point
    assert result["margin_ps"] == pytest.approx(300 - 250 - 8, abs=1.5)
    assert result["settle_ps"] == pytest.approx(258, abs=1.5)
    assert result["loads_judged"] == 2
    worst_load = 2.8 if first > second else 4.8
    assert result["worst"]["load_ns"] == pytest.approx(worst_load, abs=1e-3)
    # the select's 50 % point 250 ps after ck, the last coarse q 100 ps after it
    assert result["select_ps"] == pytest.approx(250 - 100, abs=1.5)
    assert result["path_ps"] == pytest.approx(250, abs=1.5)
    assert result["worst"]["node"] in (("sel1", "sel2") if first > second else ("sel2", "sel3"))


def test_a_switch_gate_later_than_the_selects_sets_the_window():
    result = run_judge(synthetic([A, A, B, B, retime.word((1, 4))] + [retime.word((1, 4))] * 3, [2, 4],
                                 {2: 50e-12, 4: 50e-12}, q_delay=270e-12))
    assert result["margin_ps"] == pytest.approx(300 - 270 - 8, abs=1.5)
    assert result["clock_to_q_ps"] == pytest.approx(270, abs=1.5)


def test_clock_to_q_is_measured_from_the_register_clock():
    result = run_judge(synthetic(WORDS, [2, 4], {2: 200e-12, 4: 200e-12}))
    assert result["clock_to_q_ps"] == pytest.approx(100, abs=1.5)
    assert result["runts"] == 0 and result["cycles_wrong"] == 0
    assert result["loads_missed"] == 0 and result["loads_spurious"] == 0
    assert result["pulse_shortfall_ps"] == pytest.approx(0, abs=2)


def test_path_terms_from_the_clocking_edge():
    result = run_judge(synthetic(WORDS, [2, 4], {2: 230e-12, 4: 230e-12}, q_delay=90e-12, ck_delay=60e-12))
    assert result["clock_ps"] == pytest.approx(60, abs=1.5)
    assert result["clock_to_q_ps"] == pytest.approx(90, abs=1.5)
    assert result["select_ps"] == pytest.approx(230 - 90, abs=1.5)
    assert result["path_ps"] == pytest.approx(60 + 230, abs=1.5)
    # the window is counted from n1 falling as before: the select settles 60 ps later
    assert result["margin_ps"] == pytest.approx(300 - 60 - 230 - 8, abs=1.5)


def test_the_path_is_timed_from_the_named_clocking_node():
    cols = synthetic(WORDS, [2, 4], {2: 230e-12, 4: 230e-12}, ck_delay=60e-12)
    # n0 falls at p + 0.6 ns, 200 ps ahead of n1
    result = post.judge(cols, VDD, T, WORDS[1:6], 1, clock_node="n0")
    assert result["clock_ps"] == pytest.approx(260, abs=1.5)
    assert result["path_ps"] == pytest.approx(260 + 230, abs=1.5)


def test_late_select_gives_a_negative_window():
    result = run_judge(synthetic(WORDS, [2, 4], {2: 200e-12, 4: 360e-12}))
    assert result["margin_ps"] == pytest.approx(300 - 360 - 8, abs=1.5)
    # at the selects' 50 % points
    assert result["margin_mid_ps"] == pytest.approx(300 - 360, abs=1.5)
    assert [round(e["margin_ps"]) for e in result["events"]] == [300 - 200 - 8, 300 - 360 - 8]


def test_pulse_30_ps_short_of_half_a_period_passes_and_50_ps_fails():
    short = run_judge(synthetic(WORDS, [2, 4], {2: 100e-12, 4: 100e-12}, n1_fall_shift=-30e-12))
    assert short["runts"] == 0
    assert short["pulse_shortfall_ps"] == pytest.approx(30, abs=2)
    shorter = run_judge(synthetic(WORDS, [2, 4], {2: 100e-12, 4: 100e-12}, n1_fall_shift=-50e-12))
    # high pulses of periods 1...5 all lie in the judged span
    assert shorter["runts"] == 5


def test_a_glitch_is_three_runts_and_two_wrong_cycles():
    result = run_judge(synthetic(WORDS, [2, 4], {2: 100e-12, 4: 100e-12}, glitch=4.5e-9))
    assert result["runts"] == 3
    # its fall lies before n0 falls, in period 3's fall window; its rise in period 4's rise window
    assert result["cycles_wrong"] == 2


def test_a_load_that_keeps_the_old_word_is_missed():
    cols = synthetic([A, A, B, B, B, B, B, B], [2], {2: 100e-12})
    result = run_judge(cols)
    assert result["loads_missed"] == 2
    assert result["loads_judged"] == 1


def test_a_load_with_en_low_is_spurious():
    plan = [A, B, B, B, B]
    result = run_judge(synthetic(WORDS, [2, 4], {2: 100e-12, 4: 100e-12}), plan=plan, enabled={2})
    assert result["loads_spurious"] == 1
    assert result["loads_missed"] == 0


def test_the_power_up_word_is_not_judged_for_its_window():
    plan = [None, B, B, C, C]
    result = run_judge(synthetic(WORDS, [2, 4], {2: 360e-12, 4: 100e-12}), plan=plan, enabled={2, 4},
                       pulses_from=2)
    assert result["loads_judged"] == 1
    assert result["margin_ps"] == pytest.approx(300 - 100 - 8, abs=1.5)


def test_enable_timing_against_the_load_edges():
    cols = synthetic(WORDS, [2, 4], {2: 100e-12, 4: 100e-12})
    t = cols["n0"][0]
    # en high from 2.35 to 3.35 ns; enb its inverse 30 ps later
    cols["en"] = (t, ramp(t, [2.35e-9, 3.35e-9], 0))
    cols["enb"] = (t, ramp(t, [2.38e-9, 3.38e-9], 1))
    timing = post.enable_timing(cols, VDD, T, {2})
    assert timing["en_setup_ps"] == pytest.approx(2800 - 2380, abs=1.5)
    assert timing["en_hold_ps"] == pytest.approx(3350 - 2800, abs=1.5)
    assert timing["en_clear_ps"] == pytest.approx(3800 - 3380, abs=1.5)


# ---- inputs that must fail

def test_a_missing_waveform_fails():
    cols = synthetic(WORDS, [2, 4], {2: 100e-12, 4: 100e-12})
    del cols["sel3"]
    with pytest.raises(post.RetimeError, match="sel3"):
        run_judge(cols)


def test_a_missing_qb_waveform_fails():
    cols = synthetic(WORDS, [2, 4], {2: 100e-12, 4: 100e-12})
    del cols["qb0"]
    with pytest.raises(post.RetimeError, match="qb0"):
        run_judge(cols)


def test_a_clocking_node_that_never_falls_fails():
    cols = synthetic(WORDS, [2, 4], {2: 100e-12, 4: 100e-12})
    t = cols["n0"][0]
    cols["n0"] = (t, np.where(t < 1.5e-9, cols["n0"][1], VDD))
    with pytest.raises(post.RetimeError):
        post.judge(cols, VDD, T, WORDS[1:6], 1, clock_node="n0")


def test_a_run_that_ended_early_fails():
    cols = synthetic(WORDS, [2, 4], {2: 100e-12, 4: 100e-12})
    keep = cols["n0"][0] < 4.5e-9
    cols = {name: (t[keep], v[keep]) for name, (t, v) in cols.items()}
    with pytest.raises(post.RetimeError, match="periods"):
        run_judge(cols)


def test_a_register_clock_that_never_rises_fails():
    cols = synthetic(WORDS, [2, 4], {2: 100e-12, 4: 100e-12})
    t = cols["ck"][0]
    cols["ck"] = (t, np.zeros_like(t))
    with pytest.raises(post.RetimeError, match="register clock"):
        run_judge(cols)


def test_a_plan_that_never_changes_the_word_fails():
    cols = synthetic([A] * 8, [], {})
    with pytest.raises(post.RetimeError, match="never changes"):
        run_judge(cols, plan=[A] * 5)


def test_a_register_that_never_loads_gives_misses_and_no_window():
    result = run_judge(synthetic([A] * 8, [], {}))
    assert result["loads_missed"] == 4
    assert result["margin_ps"] is None and result["loads_judged"] == 0


def test_a_garbled_run_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "retime_garbled.txt", retime.COLUMNS)

