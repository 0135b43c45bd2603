# ------------------------------------------------------------------------------------------------
# test_noise.py  Known answers for the noise bench's measurements
# ------------------------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import noise  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
T = 1 / 600e6


# ---- the path

@pytest.mark.parametrize("c, count", [(0, 14), (2, 18), (7, 28)])
def test_path_alternates_from_the_pad_to_clk90(c, count):
    nodes = noise.path_nodes(c)
    assert len(nodes) == count and len({n for n, _, _ in nodes}) == count
    assert nodes[0] == ("xrx.a", "rx", False) and nodes[-1] == ("clk90", "taper", True)
    assert [rising for _, _, rising in nodes] == [k % 2 == 1 for k in range(count)]
    assert f"xseg.xc.e{c + 1}" in [n for n, _, _ in nodes]


def test_rx_is_kicked_last_and_every_node_twice():
    nodes = noise.path_nodes(1)
    kicks = noise.kick_order(nodes)
    assert len(kicks) == 2 * len(nodes)
    assert kicks[-10:] == [(i, kind) for i in range(5) for kind in ("short", "long")]
    assert sorted(kicks) == sorted((i, kind) for i in range(len(nodes)) for kind in ("short", "long"))


@pytest.mark.parametrize("kind", ["short", "long"])
def test_kick_carries_its_charge(kind):
    points, width = noise.kick_pulses(10e-9, 300e-12, 40e-12, kind, q=1e-15)
    t = np.array([p[0] for p in points])
    i = np.array([p[1] for p in points])
    assert np.trapezoid(i, t) == pytest.approx(1e-15, rel=1e-9)
    assert np.all(np.diff(t) > 0) and np.all(i >= 0)
    if kind == "short":
        # centred a quarter slew ahead of the crossing
        assert t[1] == pytest.approx(10e-9 + 300e-12 - 10e-12)
    else:
        # the window from two slews and 40 ps before the crossing to a slew after it
        assert t[0] == pytest.approx(10e-9 + 300e-12 - 120e-12)
        assert t[-1] == pytest.approx(10e-9 + 340e-12)
        assert width == pytest.approx(160e-12 - 2e-12)


# ---- timing

def ramp(rising, lo=0.1, hi=1.1, cross=0.5e-9, slew=40e-12):
    """One period with a linear edge of the given 10-90 % slew, crossing mid-level at cross."""
    t = np.linspace(0, T, 4001)
    full = slew / 0.8
    x = np.clip((t - cross) / full + 0.5, 0, 1)
    v = lo + (hi - lo) * (x if rising else 1 - x)
    return t, v


@pytest.mark.parametrize("rising", [True, False])
def test_node_timing_reads_crossing_and_slew(rising):
    t, v = ramp(rising)
    at, slew = noise.node_timing(t, v, 0.0, T, rising, "x")
    assert at == pytest.approx(0.5e-9, abs=0.05e-12)
    assert slew == pytest.approx(40e-12, rel=1e-3)


def test_node_timing_wants_the_named_direction():
    t, v = ramp(True)
    with pytest.raises(noise.NoiseError):
        noise.node_timing(t, v, 0.0, T, False, "x")


def test_node_timing_fails_on_a_small_swing():
    t, v = ramp(True, lo=0.5, hi=0.7)
    with pytest.raises(noise.NoiseError):
        noise.node_timing(t, v, 0.0, T, True, "x")


# ---- edges and kicks

def edge_train(cycles, offset=0.7e-9, drift=2e-12, moves=None):
    """Edges offset after each period's start, drifting linearly, with moves added by period."""
    moves = moves or {}
    return [noise.T0 + n * T + offset + drift * n / cycles + moves.get(n, 0.0) for n in range(cycles)]


def test_period_edges_are_per_period_less_n_t():
    out = noise.period_edges(edge_train(6, drift=0), T, 6, 0.7e-9)
    assert out == pytest.approx([noise.T0 + 0.7e-9] * 6, abs=1e-18)


def test_period_edges_of_a_run_that_starts_before_its_first_period():
    first = -noise.RESUME
    edges = [first + n * T + 0.7e-9 + (0.3e-12 if n == 2 else 0.0) for n in range(5)]
    out = noise.period_edges(edges, T, 5, 0.7e-9, first)
    assert out == pytest.approx([first + 0.7e-9] * 2 + [first + 0.7e-9 + 0.3e-12] + [first + 0.7e-9] * 2, abs=1e-18)
    with pytest.raises(noise.NoiseError):
        noise.period_edges(edges, T, 5, 0.7e-9)


@pytest.mark.parametrize("change", ["missing", "extra"])
def test_period_edges_fail_on_a_lost_or_extra_edge(change):
    edges = edge_train(6)
    if change == "missing":
        del edges[3]
    else:
        edges.insert(3, edges[3] + 0.2e-9)
    with pytest.raises(noise.NoiseError):
        noise.period_edges(edges, T, 6, 0.7e-9)


def test_schedule_groups_kicks_between_references():
    kicks = noise.kick_order(noise.path_nodes(0))
    at, refs = noise.schedule(kicks, alone=noise.slow_nodes(noise.path_nodes(0)))
    assert refs[0] == noise.WARMUP and at[0] == noise.WARMUP + 1
    assert len(at) == len(kicks) and not set(at) & set(refs)
    assert sorted(at + refs) == list(range(noise.WARMUP, refs[-1] + 1))
    # at most three kicks in a row, and rx's ten kicks each alone
    runs = np.diff(refs) - 1
    assert runs.max() == noise.GROUP and list(runs[-10:]) == [1] * 10


def test_kick_moves_read_sign_and_size_through_a_drift():
    kicks = noise.kick_order(noise.path_nodes(0))[:5]
    at, refs = noise.schedule(kicks)
    cycles = refs[-1] + 1
    planted = {at[0]: 1.5e-12, at[1]: -0.4e-12, at[3]: 3e-12}
    edges = noise.period_edges(edge_train(cycles, moves=planted), T, cycles, 0.7e-9)
    moves, left, floor = noise.kick_moves(edges, at, refs)
    assert moves == pytest.approx([1.5e-12, -0.4e-12, 0.0, 3e-12, 0.0], abs=1e-17)
    assert left == pytest.approx([0.0] * 5)
    assert floor == pytest.approx(0.0, abs=1e-17)


def test_kick_moves_follow_a_curved_drift():
    kicks = noise.kick_order(noise.path_nodes(0))[:9]
    at, refs = noise.schedule(kicks)
    cycles = refs[-1] + 1
    planted = {at[4]: -2e-12}
    edges = [noise.T0 + n * T + 0.7e-9 + 0.05e-12 * (n - 10) ** 2 + planted.get(n, 0.0) for n in range(cycles)]
    edges = noise.period_edges(edges, T, cycles, 0.7e-9)
    moves, _, _ = noise.kick_moves(edges, at, refs)
    assert moves[4] == pytest.approx(-2e-12, abs=1e-16)
    assert moves[3] == pytest.approx(0.0, abs=1e-16)


def test_kick_moves_spread_shows_a_moved_reference():
    kicks = noise.kick_order(noise.path_nodes(0))[:6]
    at, refs = noise.schedule(kicks)
    cycles = refs[-1] + 1
    edges = noise.period_edges(edge_train(cycles, moves={refs[1]: 0.2e-12}), T, cycles, 0.7e-9)
    _, _, floor = noise.kick_moves(edges, at, refs)
    assert floor == pytest.approx(0.2e-12, rel=1e-6)


def test_a_slow_kick_is_taken_against_the_period_before_it():
    nodes = noise.path_nodes(0)
    kicks = noise.kick_order(nodes)
    slow = noise.slow_nodes(nodes)
    assert [i for i, _ in kicks[-10:]] == [i for i in sorted(slow) for _ in range(2)]
    at, refs = noise.schedule(kicks, alone=slow)
    alone = [n for n, (i, _) in enumerate(kicks) if i in slow]
    cycles = refs[-1] + 1
    # a slow kick moves its edge by -3 ps and leaves +0.5 ps that decays over the periods after it
    step = at[alone[0]]
    moves_in = {c: 0.5e-12 * 0.8 ** (c - step - 1) for c in range(step + 1, cycles)}
    moves_in[step] = -3e-12
    edges = noise.period_edges(edge_train(cycles, drift=0, moves=moves_in), T, cycles, 0.7e-9)
    moves, left, _ = noise.kick_moves(edges, at, refs, alone)
    assert moves[alone[0]] == pytest.approx(-3e-12, abs=1e-16)
    assert left[alone[0]] == pytest.approx(0.5e-12, abs=1e-16)
    # the next slow kick, unkicked here, reads only the decay over one period (0.4 - 0.5 ps)
    assert moves[alone[1]] == pytest.approx(-0.1e-12, abs=1e-16)
    assert all(m == pytest.approx(0.0, abs=1e-16) for m in moves[:alone[0]])


def test_kick_moves_fail_when_the_run_is_short():
    kicks = noise.kick_order(noise.path_nodes(0))[:4]
    at, refs = noise.schedule(kicks)
    with pytest.raises(noise.NoiseError):
        noise.kick_moves(np.zeros(refs[-1]), at, refs)


def test_a_kick_marked_alone_must_sit_between_references():
    kicks = noise.kick_order(noise.path_nodes(0))[:6]
    at, refs = noise.schedule(kicks)
    with pytest.raises(noise.NoiseError):
        noise.kick_moves(np.zeros(refs[-1] + 1), at, refs, alone=[1])


def test_sensitivities_from_short_and_long_kicks():
    kicks = [(0, "short"), (0, "long"), (1, "short"), (1, "long")]
    windows = [4e-12, 100e-12, 4e-12, 50e-12]
    moves = [-2e-12, -1e-12, 0.5e-12, 0.25e-12]
    peak, area = noise.sensitivities(moves, kicks, windows, 2, q=0.5e-15)
    # s/C: -2 ps for 0.5 fC is -4 ps/fC
    assert peak == pytest.approx([-4e3, 1e3])
    # s²/C: the long kick's current q/window moves the edge by the integral of h over the window
    assert area == pytest.approx([-1e-12 * 100e-12 / 0.5e-15, 0.25e-12 * 50e-12 / 0.5e-15])


def test_sensitivities_fail_without_a_long_kick():
    with pytest.raises(noise.NoiseError):
        noise.sensitivities([1e-12, 1e-12], [(0, "short"), (1, "short")], [4e-12, 4e-12], 2)


# ---- the kick run's start from the timing run's state

def pwl_points(text):
    words = text[text.index("(") + 1:text.rindex(")")].split()
    return np.array([float(t[:-1]) * 1e-12 for t in words[::2]]), np.array([float(v) for v in words[1::2]])


def test_resumed_pad_clock_continues_the_cold_one():
    resume = noise.resume_time(T)
    cold_t, cold_v = pwl_points(noise.pad_pwl(T, 9, 1.2))
    warm_t, warm_v = pwl_points(noise.pad_pwl(T, 9, 1.2, resume))
    # the pad fell at T0 + 5 T and rises at T0 + 5.5 T
    assert warm_t[0] == 0 and warm_v[0] == pytest.approx(0.0)
    assert warm_t[1] == pytest.approx(T / 2 - noise.RESUME, abs=1e-15) and warm_v[2] == pytest.approx(1.2)
    tau = np.linspace(0, 3 * T, 301)
    assert np.interp(tau, warm_t, warm_v) == pytest.approx(np.interp(tau + resume, cold_t, cold_v), abs=1e-3)


def write_raw(path, names, rows, flags="real", cut=0):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    data = np.asarray(rows, "<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])


RAW_NAMES = ["time", "v(ck_in)", "v(xRX.a)", "v(n.xrx.xm1.nsg13_lv_pmos#gp)", "vck#branch", "v(cks)"]
RAW_ROWS = [[0.0, 0.6, 0.5, 0.4, 1e-6, 0.6], [1e-9, 1.1, 0.2, 0.3, 2e-6, 1.2]]


def test_read_state_takes_the_last_point_of_every_node(tmp_path):
    path = tmp_path / "state.raw"
    write_raw(path, RAW_NAMES, RAW_ROWS)
    assert noise.read_state(path) == {"ck_in": 1.1, "xrx.a": 0.2, "cks": 1.2}


@pytest.mark.parametrize("fault", ["truncated", "complex", "missing"])
def test_read_state_fails_on_a_bad_raw_file(tmp_path, fault):
    path = tmp_path / "state.raw"
    if fault != "missing":
        write_raw(path, RAW_NAMES, RAW_ROWS, flags="complex" if fault == "complex" else "real",
                  cut=8 if fault == "truncated" else 0)
    with pytest.raises(noise.NoiseError):
        noise.read_state(path)


def test_read_state_fails_on_a_text_file():
    with pytest.raises(noise.NoiseError):
        noise.read_state(CASES / "noise_table_garbled.txt")


def test_restore_leaves_out_the_driven_nodes():
    lines = ["vck cks 0 pwl(0 0.6)", "rck cks ck_in 50", "vw0 d0 0 0", "ik0 0 xrx.a pwl(0 0)"]
    state = {"cks": 0.6, "d0": 0.0, "ck_in": 0.55, "xrx.a": 0.31}
    assert noise.restore_lines(state, lines, ["xrx.a"]) == [".ic v(ck_in)=0.55", ".ic v(xrx.a)=0.31"]
    with pytest.raises(noise.NoiseError):
        noise.restore_lines(state, lines, ["xrx.a", "clk90"])


# ---- the lock code

def line_columns(path, codes, delays, lag=200e-12, hold=1):
    """A line block run's rxo, n0 and n1: n0 rising lag after each period's start and n1 the delay
    (ps) of the code then in the register after it; the register loads as n0 falls, so each period
    carries the code whose word moved in the period before."""
    step = noise.blocks.LINE_T
    schedule = [codes[0]] * noise.blocks.LINE_WARMUP + list(codes)
    periods = len(schedule) * hold + 1
    t = np.arange(0, noise.blocks.LINE_T0 + periods * step, 1e-12)
    n0 = np.zeros_like(t)
    n1 = np.zeros_like(t)
    for k in range(periods):
        start = noise.blocks.LINE_T0 + k * step + lag
        held = schedule[min(max(k - 1, 0) // hold, len(schedule) - 1)]
        for wave, shift in ((n0, 0.0), (n1, delays[held] * 1e-12)):
            x = t - start - shift
            wave += 1.2 * (np.clip(x / 20e-12, 0, 1) - np.clip((x - step / 2) / 20e-12, 0, 1))
    columns = np.column_stack([t, 1.2 - n0, t, n0, t, n1])
    np.savetxt(path, columns)


LINE_ROW0 = {(0, 0): 380.0, (0, 63): 443.0, (1, 0): 450.0, (1, 63): 513.0}


@pytest.mark.parametrize("order", [1, -1])
def test_rise_delays_read_each_code_in_the_period_after_its_load(tmp_path, order):
    codes = list(LINE_ROW0)[::order]
    line_columns(tmp_path / "line.txt", codes, LINE_ROW0)
    out = noise.rise_delays(tmp_path / "line.txt", 1.2, codes)
    assert out == pytest.approx(LINE_ROW0, abs=0.01)


def test_rise_delays_fail_on_a_garbled_or_short_run(tmp_path):
    with pytest.raises(noise.measure.MeasureError):
        noise.rise_delays(CASES / "wrdata_garbled.txt", 1.2, list(LINE_ROW0))
    codes = list(LINE_ROW0)
    line_columns(tmp_path / "line.txt", codes[:3], LINE_ROW0)
    with pytest.raises(noise.blocks.BlockError):
        noise.rise_delays(tmp_path / "line.txt", 1.2, codes)


def test_lock_rule_in_row_0():
    # 600 MHz: T/4 = 416.7 ps, one ps a fine code from 380 ps, so F = 37
    assert noise.lock_rule(LINE_ROW0, T) == (0, 37)


def test_lock_rule_asks_for_the_rows_above():
    rows = {(c, f): 250.0 + 60 * c + f for c in range(4) for f in (0, 63)}
    first = {code: value for code, value in rows.items() if code[0] < 2}
    assert noise.lock_rule(first, T) is None
    assert noise.lock_rule(rows, T) == (2, 47)


@pytest.mark.parametrize("drop", [(1, 63), (0, 0)])
def test_lock_rule_wants_whole_rows_from_0(drop):
    rows = {code: value for code, value in LINE_ROW0.items() if code != drop}
    with pytest.raises(noise.NoiseError):
        noise.lock_rule(rows, T)


# ---- noise files

def test_read_spectrum_and_its_white_and_flicker_parts():
    spectrum = noise.read_spectrum(CASES / "noise_spectrum_white.txt")
    white, flicker = noise.current_noise(spectrum)
    # 4e-24 at 1 MHz and 1e-24 at 1 GHz
    assert flicker == pytest.approx(3e-24 / (1e-6 - 1e-9))
    assert white == pytest.approx(1e-24 - flicker * 1e-9)
    assert white == pytest.approx(0.997e-24, rel=1e-4)


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "noise_spectrum_short.txt", "no_such_file.txt"])
def test_read_spectrum_fails_on_bad_input(name):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / name)


def test_read_spectrum_fails_on_other_frequencies(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("".join(f"{f * 2:e} 1e-12\n" for f in noise.NOISE_FREQS))
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


# ---- estimate

def test_node_estimate_white_and_flicker_known_answer():
    # 1 ps/fC flat over 20 ps; 1e-24 A²/Hz white, 3e-18 A² flicker; 600 MHz, 1 to 300 MHz
    sigma, flat, slope = noise.node_estimate(1e3, 2e-8, 1e-24, 3e-18, 600e6, (1e6, 300e6))
    assert flat == pytest.approx(3.3333e-38, rel=1e-4)
    assert slope == pytest.approx(1.2e-33)
    assert sigma == pytest.approx(3.1582e-15, rel=1e-3)


def test_node_estimate_flicker_alone_and_sign_free():
    sigma, _, _ = noise.node_estimate(-1e3, -2e-8, 0.0, 3e-18, 600e6, (1e6, 300e6))
    assert sigma == pytest.approx(math.sqrt(1.2e-33 * math.log(300)), rel=1e-6)


def test_node_estimate_rejects_a_band_past_half_the_clock():
    with pytest.raises(noise.NoiseError):
        noise.node_estimate(1e3, 2e-8, 1e-24, 0.0, 600e6, (1e6, 400e6))


def test_phase_noise_of_a_flat_density():
    value = noise.phase_noise_dbc(1e-36, 0.0, 600e6, [1e6, 1e8])
    expected = 10 * math.log10(0.5 * (2 * math.pi * 600e6) ** 2 * 1e-36)
    assert value == pytest.approx([expected, expected])
    assert expected == pytest.approx(-171.5, abs=0.05)


def test_sources_add_in_quadrature():
    rows = [{"source": "rx", "sigma": 3e-15, "flat": 1.0, "slope": 2.0},
            {"source": "tap", "sigma": 1e-15, "flat": 0.5, "slope": 0.0},
            {"source": "rx", "sigma": 4e-15, "flat": 1.0, "slope": 1.0}]
    out = noise.by_source(rows)
    assert out["rx"] == pytest.approx((5e-15, 2.0, 3.0))
    assert out["tap"] == pytest.approx((1e-15, 0.5, 0.0))


def test_table_round_trip(tmp_path):
    rows = [{"node": "n0", "source": "drv0", "crossing": 3e-10, "slew": 4e-11, "peak": -1e3, "area": -2e-8,
             "white": 1e-24, "flicker": 3e-18, "sigma": 3e-15, "flat": 3e-38, "slope": 1e-33}]
    sources = noise.by_source(rows)
    path = tmp_path / "t.txt"
    noise.write_table(path, rows, sources, 600e6, (1e6, 300e6), "tt", (2, 30))
    offsets, read = noise.read_table(path)
    assert offsets[0] == pytest.approx(1e6) and offsets[-1] == pytest.approx(300e6, rel=1e-5)
    assert read["drv0"][0] == pytest.approx(3.0)
    assert read["drv0"][1][0] == pytest.approx(float(noise.phase_noise_dbc(3e-38, 1e-33, 600e6, [1e6])[0]), abs=0.01)


@pytest.mark.parametrize("name", ["noise_table_garbled.txt", "no_such_file.txt"])
def test_read_table_fails_on_bad_input(name):
    with pytest.raises(noise.NoiseError):
        noise.read_table(CASES / name)
