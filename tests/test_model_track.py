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
from model.sequencer import gain_code  # noqa: E402

# ---- decode

def test_reading_is_ones_less_four_with_bubbles():
    assert [track.error_of(b) for b in (0x00, 0x0F, 0xFF, 0xB0, 0x5A, 0x01)] == [-4, 0, 4, -1, 0, -3]


@pytest.mark.parametrize("byte", [-1, 256, 3.0, None])
def test_a_byte_that_is_not_8_bits_fails(byte):
    with pytest.raises(ModelError):
        track.error_of(byte)


# ---- step rounding: round(|e| gain_kf / 16), halves up

def test_step_rounds_to_nearest_halves_up():
    assert track.step_lsb(1, 88) == 6       # 5.5
    assert track.step_lsb(1, 87) == 5       # 5.4375
    assert track.step_lsb(3, 64) == 12      # 12 exactly
    assert track.step_lsb(4, 1023) == 256   # the largest step, 16 codes


def test_gain_code_is_g_over_k_f_rounded():
    assert gain_code(64, 3) == 64 and gain_code(64, 2) == 128      # 0.25 and 0.5
    assert gain_code(127, 3) == 32 and gain_code(32, 2) == 256       # 32.25 and 256 exactly
    assert gain_code(77, 3) == 53                                   # 53.19
    assert gain_code(1, 0) == 1023                                  # saturates


# ---- hand-computed updates (g/K^f 0.5: K^f 0.5, g 1/4; N^cs 20)

def one(c, acc, reading, ncs=20, gain_kf=128):
    return track.update(c, acc, reading, gain_kf, ncs)


def test_late_reading_shortens_and_early_lengthens():
    assert one(3, 512, 1) == (3, 504)          # F 32 -> 31.5
    assert one(3, 512, -1) == (3, 520)         # F 32 -> 32.5
    assert one(3, 512, 4) == (3, 480)          # 4 x 8 LSB


def test_zero_reading_leaves_everything_even_beside_the_hand_over():
    assert one(3, 64, 0) == (3, 64)
    assert one(3, 59 * 16, 0) == (3, 59 * 16)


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
    assert track.update(3, 128, 2, 128, 20, handover=False) == (3, 112)


def test_registers_and_readings_outside_their_width_fail():
    for gain_kf, ncs, e in ((1024, 20, 1), (128, 128, 1), (-1, 20, 1), (128, 20, 5), (128, 20, -5)):
        with pytest.raises(ModelError):
            track.update(3, 512, e, gain_kf, ncs)


def test_word_is_the_pre_decoded_code():
    assert track.word(5, 0) == 0b101
    assert track.word(0, 63) == (0x7FFF << 5) | 0b11000
    assert track.word(2, 22) == 0b010 | (0b10 << 3) | (0b11111 << 5)


# ---- bit for bit with rtl/picoskew_track.sv: each reading applied at the edge after its own

def filter_rows(preset, bytes_, flip=False):
    gain = gain_code(preset["PRESET_KF"], preset["GAIN_SH"])
    c, acc = preset["PRESET_C"], track.acc_of(preset["PRESET_F"])
    rows = [(0, bytes_[0], track.word(c, track.fine(acc)))]
    registered = track.error_of(bytes_[0])
    for n, byte in enumerate(bytes_[1:], 1):
        c, acc = track.update(c, acc, -registered if flip else registered, gain, preset["PRESET_NCS"])
        registered = track.error_of(byte)
        rows.append((n, byte, track.word(c, track.fine(acc))))
    return rows


@pytest.mark.parametrize("preset", [
    {"PRESET_C": 3, "PRESET_F": 32, "PRESET_KF": 64, "PRESET_NCS": 20, "GAIN_SH": 3},
    {"PRESET_C": 0, "PRESET_F": 5, "PRESET_KF": 37, "PRESET_NCS": 8, "GAIN_SH": 2},
    {"PRESET_C": 7, "PRESET_F": 60, "PRESET_KF": 201, "PRESET_NCS": 48, "GAIN_SH": 0},
])
def test_model_filter_matches_the_rtl(preset, tmp_path):
    rng = random.Random(preset["PRESET_KF"])
    bytes_ = [rng.randrange(256) if rng.random() < 0.5 else (0xFF >> rng.randrange(9)) for _ in range(400)]
    assert replay.replay(preset, filter_rows(preset, bytes_), tmp_path) == []


def test_rtl_check_sees_a_wrong_sign_and_a_wrong_latency(tmp_path):
    preset = {"PRESET_C": 3, "PRESET_F": 32, "PRESET_KF": 64, "PRESET_NCS": 20, "GAIN_SH": 2}
    bytes_ = [0x0F, 0x1F, 0x3F, 0x07, 0xFF, 0x0F]
    assert replay.replay(preset, filter_rows(preset, bytes_), tmp_path / "right") == []
    assert len(replay.replay(preset, filter_rows(preset, bytes_, flip=True), tmp_path / "sign")) == 4
    early = filter_rows(preset, bytes_[1:] + [0x0F])
    early = [(n, byte, word) for (n, _, word), byte in zip(early, bytes_)]
    assert len(replay.replay(preset, early, tmp_path / "latency")) >= 4
