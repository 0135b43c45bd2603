# ------------------------------------------------------------------------------------------------
# test_lock.py  Tests of the lock plot's trace reader
# ------------------------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc" / "plots"))
import lock  # noqa: E402

TRACE = """\
# 400 MHz update   1: step 2: coarse search from C 0
# 400 MHz update   1, step 1: C 0 F  0 reads e = +4 -> C 0 F  0
# 400 MHz update   2, step 1: C 0 F  0 reads e = -3 -> C 1 F  0
# 400 MHz update   3, step 4: C 1 F  0 reads e = +1 -> C 2 F 17 locked
# 600 MHz update   1, step 1: C 0 F  0 reads e = +4 -> C 0 F  0
lock_updates = 3
lock_time_us = 0.06
"""


def write(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    return path


def test_known_trace(tmp_path):
    # the 600 MHz line and the event line are left out
    trace, figures = lock.read_log(write(tmp_path, TRACE))
    assert trace == [(1, 1, 0, 0, 4, 0, 0, False), (2, 1, 0, 0, -3, 1, 0, False), (3, 4, 1, 0, 1, 2, 17, True)]
    assert figures["lock_updates"] == 3 and figures["lock_time_us"] == pytest.approx(0.06)


@pytest.mark.parametrize("text", [
    TRACE.replace("reads e = -3", "reads e = x3"),          # garbled trace line
    TRACE.replace("update   2,", "update   5,"),            # skipped update
    TRACE.replace("lock_updates = 3", "lock_updates = 2"),  # lock not where the trace ends
    TRACE.replace(" locked", ""),                           # trace ends unlocked
    "lock_updates = 3\n",                                   # no trace
])
def test_bad_log_fails(tmp_path, text):
    with pytest.raises(lock.TraceError):
        lock.read_log(write(tmp_path, text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(lock.TraceError):
        lock.read_log(tmp_path / "command.log")
