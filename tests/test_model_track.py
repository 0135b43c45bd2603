# ------------------------------------------------------------------------------------------------
# test_model_track.py  Model filter arithmetic against hand updates and the RTL
# ------------------------------------------------------------------------------------------------

import pathlib
import random
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import replay  # noqa: E402
from model import ModelError, track  # noqa: E402

# TDC bytes of a known reading
E = {-4: 0x00, -2: 0x03, -1: 0x07, 0: 0x0F, 1: 0x1F, 2: 0x3F, 4: 0xFF}


# ---- decode

def test_reading_is_ones_less_four_with_bubbles():
    assert [track.error_of(b) for b in (0x00, 0x0F, 0xFF, 0xB0, 0x5A, 0x01)] == [-4, 0, 4, -1, 0, -3]


@pytest.mark.parametrize("byte", [-1, 256, 3.0, None])
def test_a_byte_that_is_not_8_bits_fails(byte):
    with pytest.raises(ModelError):
        track.error_of(byte)


# ---- step rounding: exact halves can't occur for an 8-bit K^f, so both sides of one are checked

def test_step_rounds_to_nearest_not_down():
    assert track.step_lsb(1, 93, 2) == 6      # 512 / 93 = 5.505
    assert track.step_lsb(1, 95, 2) == 5      # 512 / 95 = 5.389
    assert track.step_lsb(3, 64, 3) == 12     # 768 / 64 exactly
    assert track.step_lsb(4, 0, 2) == 2048    # K^f code 0 is read as 1


# ---- hand-computed updates (K^f 0.5, g 1/4, N^cs 20)

def one(c, acc, reading, ncs=20, kf=64, sh=2):
    return track.update(c, acc, E[reading], kf, ncs, sh)


def test_late_reading_shortens_and_early_lengthens():
    assert one(3, 512, 1) == (3, 504)          # F 32 -> 31.5
    assert one(3, 512, -1) == (3, 520)         # F 32 -> 32.5
    assert one(3, 512, 4) == (3, 480)          # 4 x 8 LSB


def test_zero_reading_leaves_everything_even_below_the_hand_over():
    assert one(3, 64, 0) == (3, 64)


def test_saturation_at_zero_and_at_63_and_15_16():
    assert one(0, 16, 4) == (0, 0)
    assert one(7, 1020, -4) == (7, track.ACC_MAX)
    assert track.ACC_MAX == 63 * 16 + 15


def test_hand_down_and_hand_up_in_one_word():
    assert one(3, 128, 2) == (2, 112 + 20 * 16)     # F 8 -> 7: C - 1, F + N^cs
    assert one(3, 888, -1) == (4, 896 - 20 * 16)    # F 55.5 -> 56: C + 1, F - N^cs
    assert one(1, 16, 4) == (0, 20 * 16)            # saturated at 0 first, then handed down
    assert one(0, 100, 4) == (0, 68)                # C 0: nothing below
    assert one(7, 1000, -4) == (7, 1023)            # C 7: nothing above


def test_hand_over_off_in_the_gain_estimate():
    assert track.update(3, 128, E[2], 64, 20, 2, handover=False) == (3, 112)


def test_registers_outside_their_width_fail():
    for kf, ncs, sh in ((256, 20, 2), (64, 128, 2), (64, 20, 4), (-1, 20, 2)):
        with pytest.raises(ModelError):
            track.update(3, 512, E[1], kf, ncs, sh)


def test_word_is_the_pre_decoded_code():
    assert track.word(5, 0) == 0b101
    assert track.word(0, 63) == (0x7FFF << 5) | 0b11000
    assert track.word(2, 22) == 0b010 | (0b10 << 3) | (0b11111 << 5)


# ---- bit for bit with rtl/picoskew_track.sv

@pytest.mark.parametrize("preset", [
    {"PRESET_C": 3, "PRESET_F": 32, "PRESET_KF": 64, "PRESET_NCS": 20, "GAIN_SH": 2},
    {"PRESET_C": 0, "PRESET_F": 5, "PRESET_KF": 37, "PRESET_NCS": 8, "GAIN_SH": 3},
    {"PRESET_C": 7, "PRESET_F": 60, "PRESET_KF": 201, "PRESET_NCS": 48, "GAIN_SH": 0},
])
def test_model_filter_matches_the_rtl(preset, tmp_path):
    rng = random.Random(preset["PRESET_KF"])
    c, acc = preset["PRESET_C"], track.acc_of(preset["PRESET_F"])
    rows = [(0, 0, track.word(c, track.fine(acc)))]
    for n in range(1, 400):
        byte = rng.randrange(256) if rng.random() < 0.5 else (0xFF >> rng.randrange(9))
        c, acc = track.update(c, acc, byte, preset["PRESET_KF"], preset["PRESET_NCS"], preset["GAIN_SH"])
        rows.append((n, byte, track.word(c, track.fine(acc))))
    assert replay.replay(preset, rows, tmp_path) == []


def test_rtl_check_sees_a_wrong_sign(tmp_path):
    preset = {"PRESET_C": 3, "PRESET_F": 32, "PRESET_KF": 64, "PRESET_NCS": 20, "GAIN_SH": 2}
    c, acc = 3, 512
    rows = [(0, 0, track.word(c, track.fine(acc)))]
    for n, byte in enumerate((0x1F, 0x3F, 0x07, 0xFF), 1):
        flipped = 0xFF >> (bin(byte).count("1"))      # the reading's mirror, -e
        c, acc = track.update(c, acc, flipped, 64, 20, 2)
        rows.append((n, byte, track.word(c, track.fine(acc))))
    assert len(replay.replay(preset, rows, tmp_path)) == 4
