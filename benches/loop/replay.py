#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# replay.py  Icarus replay of a loop run's recorded readings
# ------------------------------------------------------------------------------------------------
# Record file (text). Lines that start with # are comments and blank lines are skipped. The first
# other line holds the preset of track_cosim, then one line per ck_upd rising edge from the first
# edge after reset (the preset edge): the update index in decimal from 0, the TDC byte the logic
# saw before the edge and the 20-bit word after it, both in hex.
#
#   preset PRESET_C=3 PRESET_F=32 PRESET_KF=64 PRESET_NCS=24 GAIN_SH=2
#      0   3f  01fe3
#      1   3f  00ffb

import argparse
import pathlib
import re
import subprocess
import sys
import tempfile

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCES = (ROOT / "rtl/picoskew_track.sv", HERE / "track_cosim.v", HERE / "replay_tb.sv")

# parameter    largest value (track_cosim slices each to its port width)
PRESET_RANGE = {
    "PRESET_C":   7,
    "PRESET_F":   63,
    "PRESET_KF":  255,
    "PRESET_NCS": 127,
    "GAIN_SH":    3,
}
TDC_MAX  = 0xFF
WORD_MAX = 0xFFFFF

ROW_LINE  = re.compile(r"^\s*(\d+)\s+([0-9a-fA-F]+)\s+([0-9a-fA-F]+)\s*$")
WORD_LINE = re.compile(r"^word (\d+) ([0-9a-f]{5})$")
DONE_LINE = re.compile(r"^done (\d+)$")


class ReplayError(Exception):
    """The record can't be read or the replay can't run."""


# ---- record file -------------------------------------------------------------------------------

def check_preset(preset):
    if set(preset) != set(PRESET_RANGE):
        raise ReplayError(f"the preset needs exactly {', '.join(PRESET_RANGE)}; it has {', '.join(sorted(preset))}")
    for name, largest in PRESET_RANGE.items():
        value = preset[name]
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= largest:
            raise ReplayError(f"{name} = {value!r} lies outside 0 ... {largest}")


def check_rows(rows):
    if not rows:
        raise ReplayError("the record holds no updates")
    for expected, row in enumerate(rows):
        if len(row) != 3:
            raise ReplayError(f"update {expected}: a row is (index, tdc, word), not {row!r}")
        index, tdc, word = row
        if index != expected:
            raise ReplayError(f"update index {index} where {expected} was due: indices run from 0 without a gap")
        if not 0 <= tdc <= TDC_MAX:
            raise ReplayError(f"update {index}: TDC byte {tdc:#x} is wider than 8 bits")
        if not 0 <= word <= WORD_MAX:
            raise ReplayError(f"update {index}: word {word:#x} is wider than 20 bits")


def write_record(path, preset, rows, note=""):
    """Writes a record; note becomes the comment lines of the header."""
    check_preset(preset)
    rows = [tuple(row) for row in rows]
    check_rows(rows)
    lines = [f"# {text}".rstrip() for text in note.splitlines()]
    lines.append("preset " + " ".join(f"{name}={preset[name]}" for name in PRESET_RANGE))
    lines.append("# update  tdc  word")
    lines += [f"{index:6d}   {tdc:02x}  {word:05x}" for index, tdc, word in rows]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def parse_preset(line, where):
    fields = line.split()
    if not fields or fields[0] != "preset":
        raise ReplayError(f"{where}: the header must start with 'preset', not {line.strip()!r}")
    preset = {}
    for field in fields[1:]:
        name, equals, value = field.partition("=")
        if not equals or not re.fullmatch(r"\d+", value):
            raise ReplayError(f"{where}: {field!r} is not NAME=VALUE in decimal")
        if name in preset:
            raise ReplayError(f"{where}: {name} is given twice")
        preset[name] = int(value)
    try:
        check_preset(preset)
    except ReplayError as error:
        raise ReplayError(f"{where}: {error}") from None
    return preset


def read_record(path):
    """(preset, rows) of a record file, rows as (index, tdc, word)."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReplayError(f"can't read {path}: {error}") from None

    preset = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        if preset is None:
            preset = parse_preset(line, f"{path}, line {number}")
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise ReplayError(f"{path}, line {number}: {line.strip()!r} is not 'index tdc word'")
        rows.append((int(match[1]), int(match[2], 16), int(match[3], 16)))

    if preset is None:
        raise ReplayError(f"{path} has no preset line")
    try:
        check_rows(rows)
    except ReplayError as error:
        raise ReplayError(f"{path}: {error}") from None
    return preset, rows


# ---- replay ------------------------------------------------------------------------------------

def run(argv, what):
    try:
        done = subprocess.run(argv, capture_output=True, text=True)
    except OSError as error:
        raise ReplayError(f"{what} did not start: {error}") from None
    if done.returncode != 0:
        raise ReplayError(f"{what} failed (exit {done.returncode}): {done.stdout}{done.stderr}")
    return done


def parse_words(text, count):
    """The replayed words from the testbench's output: exactly count lines, then the end line."""
    lines = text.splitlines()
    if len(lines) != count + 1:
        raise ReplayError(f"the testbench printed {len(lines)} lines for {count} updates (expected {count + 1})")
    words = []
    for expected, line in enumerate(lines[:-1]):
        match = WORD_LINE.match(line)
        if not match or int(match[1]) != expected:
            raise ReplayError(f"update {expected}: the testbench printed {line!r}")
        words.append(int(match[2], 16))
    end = DONE_LINE.match(lines[-1])
    if not end or int(end[1]) != count:
        raise ReplayError(f"the testbench did not finish: its last line is {lines[-1]!r}")
    return words


def replay(preset, rows, folder):
    """Feeds the recorded TDC bytes to the filter's RTL in Icarus alone; returns every update whose
    word differs as (index, recorded word, replayed word)."""
    check_preset(preset)
    rows = [tuple(row) for row in rows]
    check_rows(rows)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    readings = folder / "replay_tdc.hex"
    readings.write_text("".join(f"{tdc:02x}\n" for _, tdc, _ in rows))

    # compile
    vvp = folder / "replay.vvp"
    vvp.unlink(missing_ok=True)
    params = [f"-Preplay_tb.{name}={preset[name]}" for name in PRESET_RANGE]
    params.append(f"-Preplay_tb.ROWS={len(rows)}")
    run(["iverilog", "-g2012", "-Wno-timescale", "-s", "replay_tb", "-o", str(vvp), *params, *map(str, SOURCES)], "iverilog")
    if not vvp.exists():
        raise ReplayError(f"iverilog wrote no {vvp}")

    # simulate
    done = run(["vvp", "-n", str(vvp), f"+readings={readings}"], "vvp")
    if done.stderr.strip():
        raise ReplayError(f"vvp reported: {done.stderr.strip()}")
    words = parse_words(done.stdout, len(rows))

    return [(index, word, replayed) for (index, _, word), replayed in zip(rows, words) if word != replayed]


# ---- command line ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Replays a loop run's record through the filter's RTL in Icarus.")
    parser.add_argument("record", help="record file")
    # argparse exits with 2 on a usage error, and every failure here must exit with 1
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return 1 if stop.code else 0
    try:
        preset, rows = read_record(args.record)
        with tempfile.TemporaryDirectory(prefix="replay_") as folder:
            differ = replay(preset, rows, folder)
    except ReplayError as error:
        print(f"replay: failed: {error}", file=sys.stderr)
        return 1
    for index, recorded, replayed in differ:
        print(f"update {index}: recorded {recorded:05x}, replayed {replayed:05x}")
    print(f"replay: {len(rows)} words, {len(differ)} differ")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
