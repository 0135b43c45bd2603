# ------------------------------------------------------------------------------------------------
# track.py  Tracking filter arithmetic, bit for bit with the RTL
# ------------------------------------------------------------------------------------------------
# acc is unsigned 6.4 fixed point: F + n/16, 0 ... 63 + 15/16. The step is
# |d| = round(|e| 2^(11 - gain_sh) / K^f code) acc LSBs, halves away from zero, applied against e.

from . import ModelError
from .rules import C_MAX, F_HIGH, F_LOW, KF_CODE_MAX, NCS_CODE_MAX

FRACTION_BITS = 4
ACC_MAX = (64 << FRACTION_BITS) - 1


def error_of(byte):
    """e = ones in the TDC byte less 4: bubbles decode by count."""
    if not isinstance(byte, int) or not 0 <= byte <= 0xFF:
        raise ModelError(f"TDC byte {byte!r} is not 8 bits")
    return bin(byte).count("1") - 4


def check_registers(kf_code, ncs, gain_sh):
    for name, value, largest in (("K^f code", kf_code, KF_CODE_MAX), ("N^cs", ncs, NCS_CODE_MAX), ("gain_sh", gain_sh, 3)):
        if not isinstance(value, int) or not 0 <= value <= largest:
            raise ModelError(f"{name} = {value!r} lies outside its register, 0 ... {largest}")


def step_lsb(magnitude, kf_code, gain_sh):
    kf = kf_code if kf_code else 1
    numerator = (magnitude << 11) >> gain_sh
    return (numerator + (kf >> 1)) // kf


def saturate(acc):
    return min(max(acc, 0), ACC_MAX)


def fine(acc):
    return acc >> FRACTION_BITS


def acc_of(f):
    return f << FRACTION_BITS


def update(c, acc, byte, kf_code, ncs, gain_sh, handover=True):
    """(C, acc) after one ck_upd edge with this TDC byte; no update on a zero reading."""
    check_registers(kf_code, ncs, gain_sh)
    e = error_of(byte)
    if e == 0:
        return c, acc

    step = step_lsb(abs(e), kf_code, gain_sh)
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
