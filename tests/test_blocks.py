# ------------------------------------------------------------------------------------------------
# test_blocks.py  Known answers for the block-run table and fit
# ------------------------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "loop"))
import blocks  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FIGURES = "".join(f"{name} = 50\n" for name in blocks.TABLE_FIGURES)


def linear(d0=250.0, dc=80.0, df=4.0, fall_extra=10.0):
    """Synthetic grid on the line codes: D = d0 + C dc + F df (ps), fall a fixed amount slower."""
    return {(c, f): (d0 + c * dc + f * df, d0 + c * dc + f * df + fall_extra) for c, f in blocks.line_codes()}


def full_of(grid):
    return blocks.full_table(grid)


def write(tmp_path, grid, figures=FIGURES, name="table.txt"):
    path = tmp_path / name
    path.write_text(figures + "".join(f"{c} {f} {r:.4f} {d:.4f}\n" for (c, f), (r, d) in grid.items()))
    return path


# ---- code word and code list

def test_word_bits_follow_the_code_word():
    assert blocks.word_bits(5, 0) == [1, 0, 1, 0, 0] + [0] * 15
    assert blocks.word_bits(0, 63) == [0, 0, 0, 1, 1] + [1] * 15
    bits = blocks.word_bits(2, 22)
    assert bits[:5] == [0, 1, 0, 0, 1]
    assert bits[5:] == [1] * 5 + [0] * 10


def test_line_codes_cover_every_c_at_three_f():
    codes = blocks.line_codes()
    assert len(codes) == 24 and len(set(codes)) == 24
    assert set(codes) == {(c, f) for c in range(8) for f in (0, 32, 63)}
    # consecutive codes differ by one coarse step or by the fine row only
    for (c0, f0), (c1, f1) in zip(codes, codes[1:]):
        assert (abs(c1 - c0), f1 == f0) in ((1, True), (0, False))


# ---- interpolation

def test_full_table_is_exact_on_a_linear_grid():
    full = full_of(linear())
    assert full["rise"][3][21] == pytest.approx(250 + 3 * 80 + 21 * 4)
    assert full["fall"][7][63] == pytest.approx(250 + 7 * 80 + 63 * 4 + 10)
    assert len(full["rise"]) == 8 and all(len(row) == 64 for row in full["rise"])
    assert blocks.full_table({"grid": linear(), "slew_ps": 60.0}) == full


def test_full_table_interpolates_between_measured_f():
    grid = linear()
    grid[(2, 16)] = (500.0, 600.0)
    grid[(2, 32)] = (600.0, 640.0)
    full = full_of(grid)
    # F = 20 lies a quarter of the way from 16 to 32
    assert full["rise"][2][20] == pytest.approx(525.0)
    assert full["fall"][2][20] == pytest.approx(610.0)
    # F = 8: half way between D(2, 0) = 410 and 500
    assert full["rise"][2][8] == pytest.approx(455.0)


def test_full_table_needs_both_ends_of_every_row():
    grid = linear()
    del grid[(4, 63)]
    with pytest.raises(blocks.BlockError):
        full_of(grid)


# ---- derive

def test_derive_known_answer():
    # T/4 = 500 ps; D(C, F) = 250 + 80 C + 4 F: C = 0 spans 282..470 ps over F = 8..55, C = 1
    # 362..550 ps, so C = 1 and F = (500 - 330) / 4 = 42.5, where 42 and 43 are equally near and
    # the smaller is taken
    fit = blocks.derive(full_of(linear()), t_tdc_ps=40.0, period_ps=2000.0)
    assert (fit["c"], fit["f"]) == (1, 42)
    assert fit["delta_f_ps"] == pytest.approx(4.0)
    assert fit["delta_c_ps"] == pytest.approx(80.0)
    assert fit["ncs"] == pytest.approx(20.0)
    assert fit["ncs_code"] == 20
    assert fit["k"] == pytest.approx(0.4)
    assert fit["kf_code"] == 51
    assert fit["j"] == 1 * 20 + 42


def test_derive_picks_smallest_bracketing_c():
    # T/4 = 600 ps: C = 2 (442..630) and C = 3 (522..710) both bracket it; C = 2 is taken
    fit = blocks.derive(full_of(linear()), 40.0, 2400.0)
    assert (fit["c"], fit["f"]) == (2, 47)


def test_derive_nearest_f_either_side():
    # 4 D(1, F) = T lies 7 ps from F = 42 and 9 ps from F = 43 in one table, the other way round
    # in the other
    nearer_42 = blocks.derive(full_of(linear(d0=250.25)), 40.0, 2000.0)
    nearer_43 = blocks.derive(full_of(linear(d0=249.75)), 40.0, 2000.0)
    assert (nearer_42["c"], nearer_42["f"]) == (1, 42)
    assert (nearer_43["c"], nearer_43["f"]) == (1, 43)


def test_derive_top_coarse_uses_the_step_below():
    # D = 250 + 80 C + 2 C^2 + 4 F: row 6 ends at 1,022 ps, so T/4 = D(7, 30) = 1,028 ps is row 7's
    grid = {(c, f): (250.0 + c * 80 + c * c * 2 + f * 4, 260.0) for c, f in blocks.line_codes()}
    full = full_of(grid)
    t = 4 * full["rise"][7][30]
    fit = blocks.derive(full, 40.0, t)
    assert (fit["c"], fit["f"]) == (7, 30)
    assert fit["delta_c_ps"] == pytest.approx(full["rise"][7][0] - full["rise"][6][0])
    assert fit["delta_c_ps"] == pytest.approx(80 + 2 * (49 - 36))


def test_derive_sees_a_factor_of_two_in_df():
    base = blocks.derive(full_of(linear(df=4.0)), 40.0, 2000.0)
    double = blocks.derive(full_of(linear(df=8.0)), 40.0, 2000.0)
    assert double["k"] == pytest.approx(2 * base["k"])
    assert double["ncs"] == pytest.approx(base["ncs"] / 2)
    assert (base["kf_code"], double["kf_code"]) == (51, 102)
    assert (double["c"], double["f"]) != (base["c"], base["f"])


def test_derive_reads_rise_not_fall():
    grid = linear(fall_extra=120.0)
    swapped = {code: (fall, rise) for code, (rise, fall) in grid.items()}
    right = blocks.derive(full_of(grid), 40.0, 2000.0)
    wrong = blocks.derive(full_of(swapped), 40.0, 2000.0)
    assert (right["c"], right["f"]) == (1, 42)
    assert (wrong["c"], wrong["f"]) != (right["c"], right["f"])


def test_derive_fails_outside_the_range():
    with pytest.raises(blocks.BlockError):
        blocks.derive(full_of(linear()), 40.0, 900.0)
    with pytest.raises(blocks.BlockError):
        blocks.derive(full_of(linear()), 40.0, 6000.0)


def test_derive_outside_the_tracking_region_takes_the_nearest_code():
    fit = blocks.derive(full_of(linear()), 40.0, 1010.0)     # 4 D(0, F) = 1000 + 16 F
    assert (fit["c"], fit["f"], fit["tracking"]) == (0, 1, 0)
    fit = blocks.derive(full_of(linear()), 40.0, 4 * (250 + 3 * 80 + 30 * 4))
    assert (fit["c"], fit["f"], fit["tracking"]) == (2, 50, 1)      # the smallest C that brackets T


def test_derive_fails_on_a_falling_line():
    grid = linear(df=-1.0)
    with pytest.raises(blocks.BlockError):
        blocks.derive(full_of(grid), 40.0, 4 * full_of(grid)["rise"][2][30])


# ---- table file

def test_table_round_trip(tmp_path):
    grid = linear()
    read, figures = blocks.read_table(write(tmp_path, grid))
    assert read.keys() == grid.keys()
    assert all(read[code] == pytest.approx(grid[code]) for code in grid)
    assert figures == {name: 50.0 for name in blocks.TABLE_FIGURES}


def test_write_table_round_trip(tmp_path):
    grid = linear()
    figures = {name: 10.0 + k for k, name in enumerate(blocks.TABLE_FIGURES)}
    path = tmp_path / "line_table.txt"
    blocks.write_table(path, grid, figures, "tt")
    read, read_figures = blocks.read_table(path)
    assert all(read[code] == pytest.approx(grid[code]) for code in grid)
    assert read_figures == pytest.approx(figures)


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "absent.txt")


def test_table_garbled_fails():
    with pytest.raises(blocks.BlockError, match=r"blocks_garbled.txt:\d+: not .C F rise fall."):
        blocks.read_table(CASES / "blocks_garbled.txt")


def test_table_missing_code_fails(tmp_path):
    grid = linear()
    del grid[(5, 32)]
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_table(write(tmp_path, grid))


def test_table_missing_figure_fails(tmp_path):
    figures = "".join(f"{name} = 50\n" for name in blocks.TABLE_FIGURES[1:])
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_table(write(tmp_path, linear(), figures))


@pytest.mark.parametrize("bad", ["nan", "inf", "-3.0"])
def test_table_non_finite_fails(tmp_path, bad):
    grid = linear()
    text = FIGURES + "".join(f"{c} {f} {r} {d}\n" for (c, f), (r, d) in grid.items())
    path = tmp_path / "table.txt"
    assert "3 32 618.0 628.0" in text
    path.write_text(text.replace("3 32 618.0 628.0", f"3 32 618.0 {bad}"))
    with pytest.raises(blocks.BlockError):
        blocks.read_table(path)


def test_table_repeated_code_fails(tmp_path):
    path = write(tmp_path, linear())
    path.write_text(path.read_text() + "0 0 250 260\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_table(path)


# ---- TDC bin edges

def test_pwl_edges_only_where_the_bit_changes():
    text = blocks.pwl([0, 0, 1, 1, 0], [0, 4e-9, 8e-9, 12e-9, 16e-9], "{vdd}", 80e-12)
    assert text == "pwl(0 0 8.0000n 0 8.0800n {vdd} 16.0000n {vdd} 16.0800n 0)"


# ---- waveform measurements

def ramp_wave(t, edges, start_high, ramp_rise, ramp_fall, vdd=1.2):
    """A 0..vdd wave that toggles at the given edge centres, with linear ramps."""
    v = np.full_like(t, vdd if start_high else 0.0)
    level = start_high
    for centre in edges:
        ramp = ramp_fall if level else ramp_rise
        x = np.clip((t - centre) / ramp + 0.5, 0, 1)
        v = v - vdd * x if level else v + vdd * x
        level = not level
    return v


def rise_delay(code):
    return (300 + 10 * code[0] + 2 * code[1]) * 1e-12


def fall_delay(code):
    return (320 + 12 * code[0] + 3 * code[1]) * 1e-12


def write_line_run(path, swap=False):
    """rxo, n0 and n1 of a line run with known delays: drv0 50 / 60 ps, n1 as rise_delay / fall_delay."""
    codes = blocks.line_codes()
    T, t0, warm, hold = blocks.LINE_T, blocks.LINE_T0, blocks.LINE_WARMUP, blocks.LINE_HOLD
    periods = hold * (warm + len(codes)) + 1
    t = np.arange(0, t0 + (periods - 0.25) * T, 5e-12)
    rx_edges, n0_edges, n1_edges = [], [], []
    for k in range(periods):
        start = t0 + k * T
        # each code is held for two periods and both edges of the second carry it
        step = (k - 1) // hold
        rise_code = codes[max(step - warm, 0)] if step - warm < len(codes) else codes[-1]
        fall_code = rise_code
        n0_rise, n0_fall = start + 250e-12, start + T / 2 + 300e-12
        rx_edges += [n0_rise - 50e-12, n0_fall - 60e-12]
        n0_edges += [n0_rise, n0_fall]
        rise, fall = rise_delay(rise_code), fall_delay(fall_code)
        if swap:
            rise, fall = fall, rise
        n1_edges += [n0_rise + rise, n0_fall + fall]
    rxo = ramp_wave(t, rx_edges, True, 60e-12, 60e-12)
    n0 = ramp_wave(t, n0_edges, False, 50e-12, 50e-12)
    n1 = ramp_wave(t, n1_edges, False, 50e-12, 100e-12)
    np.savetxt(path, np.column_stack([t, rxo, t, n0, t, n1]))
    return path


def test_line_measure_known_answer(tmp_path):
    grid, figures = blocks.line_measure(write_line_run(tmp_path / "line.txt"), 1.2, blocks.line_codes())
    for code in blocks.line_codes():
        assert grid[code][0] == pytest.approx(rise_delay(code) * 1e12, abs=0.01)
        assert grid[code][1] == pytest.approx(fall_delay(code) * 1e12, abs=0.01)
    assert figures["drv_rise_ps"] == pytest.approx(50, abs=0.01)
    assert figures["drv_fall_ps"] == pytest.approx(60, abs=0.01)
    assert figures["n1_rise_slew_ps"] == pytest.approx(40, abs=0.1)
    assert figures["n1_fall_slew_ps"] == pytest.approx(80, abs=0.1)
    assert figures["slew_ps"] == pytest.approx(60, abs=0.1)
    assert figures["n0_rise_slew_ps"] == pytest.approx(40, abs=0.1)
    # rxo rises at T/2 + 240 ps and falls at T + 200 ps
    assert figures["rx_duty_pct"] == pytest.approx(49.0, abs=0.01)


def test_line_measure_tells_rise_from_fall(tmp_path):
    grid, _ = blocks.line_measure(write_line_run(tmp_path / "line.txt", swap=True), 1.2, blocks.line_codes())
    code = (7, 63)
    assert grid[code][0] == pytest.approx(fall_delay(code) * 1e12, abs=0.01)
    assert grid[code][0] != pytest.approx(rise_delay(code) * 1e12, abs=1)


def test_line_measure_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(blocks.measure.MeasureError):
        blocks.line_measure(tmp_path / "absent.txt", 1.2, blocks.line_codes())
    with pytest.raises(blocks.measure.MeasureError):
        blocks.line_measure(CASES / "blocks_garbled.txt", 1.2, blocks.line_codes())


def test_line_measure_runt_fails(tmp_path):
    path = write_line_run(tmp_path / "line.txt")
    data = np.loadtxt(path)
    # a 100 ps runt on n1 half way through code 20's period
    centre = blocks.LINE_T0 + (blocks.LINE_HOLD * (blocks.LINE_WARMUP + 19) + 1) * blocks.LINE_T + 3.6e-9
    hit = np.abs(data[:, 4] - centre) < 50e-12
    data[hit, 5] = 1.2 - data[hit, 5]
    np.savetxt(path, data)
    with pytest.raises(blocks.BlockError):
        blocks.line_measure(path, 1.2, blocks.line_codes())


def chain_columns(crossings, odd_high=True):
    t = np.arange(0, 2e-9, 1e-12)
    cols = {}
    for k, centre in enumerate(crossings):
        c_high = (k % 2 == 1) == odd_high
        cols[f"c{k}"] = (t, ramp_wave(t, [centre], c_high, 60e-12, 40e-12))
        cols[f"b{k}"] = (t, ramp_wave(t, [centre], not c_high, 60e-12, 40e-12))
    return cols


def test_chain_crossings_known_spacing():
    instants = 0.5e-9 + np.array([0, 45, 85, 125, 166, 206, 246, 287]) * 1e-12
    found = blocks.chain_crossings(chain_columns(instants), 0.4e-9, 1e-9)
    assert found == pytest.approx(instants, abs=0.01e-12)
    assert np.diff(found).mean() * 1e12 == pytest.approx(287 / 7, abs=0.01)


def test_chain_crossings_wrong_polarity_fails():
    instants = 0.5e-9 + np.arange(8) * 40e-12
    with pytest.raises(blocks.BlockError):
        blocks.chain_crossings(chain_columns(instants, odd_high=False), 0.4e-9, 1e-9)


# ---- the TDC's zero bin

def staircase(delays_ps, lo_ps, hi_ps, step_ps=40.0):
    """ones of an ideal TDC: 4 inside [lo, hi), one more or less every step outside."""
    out = []
    for d in delays_ps:
        if d < lo_ps:
            out.append(4 - int(np.ceil((lo_ps - d) / step_ps)))
        elif d >= hi_ps:
            out.append(5 + int((d - hi_ps) // step_ps))
        else:
            out.append(4)
    return out


def test_zero_bin_known_answer():
    delays = np.arange(-80, 49, 4.0)
    lo, hi, centre = blocks.zero_bin(delays * 1e-12, staircase(delays, -27.0, 13.0))
    assert lo * 1e12 == pytest.approx(-26.0, abs=0.01)
    assert hi * 1e12 == pytest.approx(14.0, abs=0.01)
    assert centre * 1e12 == pytest.approx(-6.0, abs=0.01)


def test_zero_bin_order_of_the_sweep_does_not_matter():
    delays = np.arange(-80, 49, 4.0)
    ones = staircase(delays, -27.0, 13.0)
    forward = blocks.zero_bin(delays * 1e-12, ones)
    backward = blocks.zero_bin(delays[::-1] * 1e-12, ones[::-1])
    assert forward == pytest.approx(backward)


def test_zero_bin_swapped_sign_fails():
    delays = np.arange(-80, 49, 4.0)
    ones = [8 - o for o in staircase(delays, -27.0, 13.0)]
    with pytest.raises(blocks.BlockError):
        blocks.zero_bin(delays * 1e-12, ones)


def test_zero_bin_needs_both_edges():
    delays = np.arange(-20, 49, 4.0)
    with pytest.raises(blocks.BlockError):
        blocks.zero_bin(delays * 1e-12, staircase(delays, -27.0, 13.0))
    with pytest.raises(blocks.BlockError):
        blocks.zero_bin([], [])
    with pytest.raises(blocks.BlockError):
        blocks.zero_bin([0.0, float("nan"), 1e-12], [3, 4, 5])
