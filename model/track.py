# ------------------------------------------------------------------------------------------------
# track.py  Tracking filter arithmetic, bit for bit with the RTL
# ------------------------------------------------------------------------------------------------
# acc is unsigned 6.4 fixed point: F + n/16, 0 ... 63 + 15/16. gain_kf is g/K^f in Q2.8, and the
# step is |d| = round(|e| gain_kf / 16) acc LSBs, halves up, applied against e. The reading applied
# is the one registered at the edge before.

from . import ModelError
from .rules import C_MAX, F_HIGH, F_LOW, GAIN_CODE_MAX, NCS_CODE_MAX

FRACTION_BITS = 4
ACC_MAX = (64 << FRACTION_BITS) - 1


def error_of(byte):
    """e = ones in the TDC byte less 4: bubbles decode by count."""
    if not isinstance(byte, int) or not 0 <= byte <= 0xFF:
        raise ModelError(f"TDC byte {byte!r} is not 8 bits")
    return bin(byte).count("1") - 4


def check_registers(gain_kf, ncs):
    for name, value, largest in (("g/K^f code", gain_kf, GAIN_CODE_MAX), ("N^cs", ncs, NCS_CODE_MAX)):
        if not isinstance(value, int) or not 0 <= value <= largest:
            raise ModelError(f"{name} = {value!r} lies outside its register, 0 ... {largest}")


def step_lsb(magnitude, gain_kf):
    return (magnitude * gain_kf + 8) >> 4


def saturate(acc):
    return min(max(acc, 0), ACC_MAX)


def fine(acc):
    return acc >> FRACTION_BITS


def acc_of(f):
    return f << FRACTION_BITS


def update(c, acc, e, gain_kf, ncs, handover=True):
    """(C, acc) after one ck_upd edge that applies the registered reading e; none on a zero."""
    check_registers(gain_kf, ncs)
    if not isinstance(e, int) or not -4 <= e <= 4:
        raise ModelError(f"reading {e!r} lies outside -4 ... 4")
    if e == 0:
        return c, acc

    step = step_lsb(abs(e), gain_kf)
    acc = saturate(acc + step if e < 0 else acc - step)

    # hand-over in the same update
    if handover and fine(acc) < F_LOW and c > 0:
        return c - 1, saturate(acc + acc_of(ncs))
    if handover and fine(acc) > F_HIGH and c < C_MAX:
        return c + 1, saturate(acc - acc_of(ncs))
    return c, acc


def word(c, f):
    """The 20-bit pre-decoded word: C binary, F as two binary units and a 15-unit thermometer."""
    bits = [(c >> b) & 1 for b in range(3)] + [f & 1, (f >> 1) & 1] + [int((f >> 2) > i) for i in range(15)]
    return sum(bit << k for k, bit in enumerate(bits))
