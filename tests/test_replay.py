# ------------------------------------------------------------------------------------------------
# test_replay.py  Tests of the loop record's Icarus replay
# ------------------------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

HERE = pathlib.Path(__file__).resolve().parent
SCRIPT = HERE.parent / "benches" / "loop" / "replay.py"
sys.path.insert(0, str(SCRIPT.parent))
import replay  # noqa: E402

CASES = HERE / "cases"
DEMO = CASES / "replay_demo.txt"


def fine_code(word):
    return ((word >> 3) & 3) + 4 * bin(word >> 5).count("1")


def cli(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


# ---- recorded co-simulation

def test_recorded_run_replays_exactly(tmp_path):
    preset, rows = replay.read_record(DEMO)
    assert preset == {"PRESET_C": 3, "PRESET_F": 32, "PRESET_KF": 32, "PRESET_NCS": 24, "GAIN_SH": 3}
    assert [fine_code(word) for _, _, word in rows] == [32, 31, 30, 29, 29, 30, 31, 32]
    assert replay.replay(preset, rows, tmp_path) == []


def test_cli_passes_recorded_run():
    done = cli(DEMO)
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1] == "replay: 8 words, 0 differ"


def test_one_bit_altered_gives_one_difference(tmp_path):
    preset, rows = replay.read_record(DEMO)
    index, tdc, word = rows[4]
    rows[4] = (index, tdc, word ^ (1 << 3))
    path = tmp_path / "altered.txt"
    replay.write_record(path, preset, rows, note="update 4 with word bit 3 inverted")

    again = replay.read_record(path)
    assert again == (preset, rows)
    assert replay.replay(*again, tmp_path / "run") == [(4, word ^ (1 << 3), word)]

    done = cli(path)
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == "replay: 8 words, 1 differ"


def test_inverted_readings_move_the_other_way(tmp_path):
    preset, rows = replay.read_record(DEMO)
    inverted = [(index, tdc ^ 0xFF, word) for index, tdc, word in rows]
    differ = {index: replayed for index, _, replayed in replay.replay(preset, inverted, tmp_path)}
    assert 0 not in differ
    assert fine_code(differ[1]) == 33
    assert fine_code(differ[2]) == 34


def test_swapped_sign_in_the_logic_differs(tmp_path, monkeypatch):
    source = replay.SOURCES[0].read_text()
    swapped = source.replace("assign acc1_raw = e_neg ?", "assign acc1_raw = !e_neg ?")
    assert swapped.count("!e_neg ?") == 1
    (tmp_path / "swapped.sv").write_text(swapped)
    monkeypatch.setattr(replay, "SOURCES", (tmp_path / "swapped.sv", *replay.SOURCES[1:]))
    preset, rows = replay.read_record(DEMO)
    differ = replay.replay(preset, rows, tmp_path / "run")
    assert [index for index, _, _ in differ] == [1, 2, 3, 4, 5, 6]


def test_other_preset_differs(tmp_path):
    preset, rows = replay.read_record(DEMO)
    differ = replay.replay({**preset, "PRESET_F": 36}, rows, tmp_path)
    assert differ[0][0] == 0
    assert fine_code(differ[0][2]) == 36


# ---- inputs that must fail

@pytest.mark.parametrize("name", ["replay_garbled.txt", "replay_bad_header.txt", "replay_no_header.txt",
                                  "replay_preset_range.txt", "replay_tdc_range.txt", "replay_gap.txt",
                                  "replay_empty.txt", "replay_missing.txt"])
def test_bad_record_raises(name):
    with pytest.raises(replay.ReplayError):
        replay.read_record(CASES / name)


@pytest.mark.parametrize("name", ["replay_garbled.txt", "replay_bad_header.txt", "replay_missing.txt"])
def test_cli_fails_bad_record(name):
    done = cli(CASES / name)
    assert done.returncode == 1
    assert "replay: failed" in done.stderr


@pytest.mark.parametrize("text", [
    "word 0 01fe3\ndone 2\n",                       # a word missing
    "word 0 01fe3\nword 1 00ffb\nword 2 00ff3\ndone 2\n",   # one too many
    "word 0 01fe3\nword 1 00fxb\ndone 2\n",         # unknown bit
    "word 0 01fe3\nword 2 00ffb\ndone 2\n",         # wrong index
    "word 0 01fe3\nword 1 00ffb\n",                 # no end line
    "",
])
def test_bad_testbench_output_raises(text):
    with pytest.raises(replay.ReplayError):
        replay.parse_words(text, 2)


def test_compile_failure_raises(tmp_path, monkeypatch):
    preset, rows = replay.read_record(DEMO)
    monkeypatch.setattr(replay, "SOURCES", (*replay.SOURCES, tmp_path / "absent.sv"))
    with pytest.raises(replay.ReplayError):
        replay.replay(preset, rows, tmp_path)
