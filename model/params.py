# ------------------------------------------------------------------------------------------------
# params.py  Line and TDC of one corner in one file
# ------------------------------------------------------------------------------------------------
# The file holds a line table's lines (figures as "name = value", rows as "C F rise_ps fall_ps")
# and the chain's spacings as "tdc k spacing_ps"; '#' starts a comment.

import math
import pathlib
import sys

from . import ModelError
from .line import Line
from .tdc import SPACINGS, Tdc

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "loop"))
import blocks  # noqa: E402


def write(path, line_text, tdc, header):
    """The line table's lines as they stand, then the spacings, under the header's comment lines."""
    lines = [f"# {text}" for text in header]
    lines += [text for text in line_text.splitlines() if text.strip() and not text.lstrip().startswith("#")]
    lines += [f"tdc {k} {value:.4f}" for k, value in enumerate(tdc.spacings, 1)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """(Line, Tdc) from a parameter file; a missing, garbled or short file fails."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"can't read {path}: {error}") from None
    grid, figures, spacings = {}, {}, {}
    codes = set(blocks.line_codes())
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        try:
            if len(words) == 3 and words[1] == "=":
                name, value = words[0], float(words[2])
                if name not in blocks.TABLE_FIGURES or name in figures:
                    raise ModelError(f"{where}: unknown or repeated figure {name}")
                figures[name] = value
                values = [value]
            elif len(words) == 3 and words[0] == "tdc":
                k, value = int(words[1]), float(words[2])
                if not 1 <= k <= SPACINGS or k in spacings:
                    raise ModelError(f"{where}: spacing {k} is out of 1 ... {SPACINGS} or repeated")
                spacings[k] = value
                values = [value]
            elif len(words) == 4:
                c, f, rise, fall = int(words[0]), int(words[1]), float(words[2]), float(words[3])
                if (c, f) not in codes or (c, f) in grid:
                    raise ModelError(f"{where}: code ({c}, {f}) is not a line code or is repeated")
                grid[(c, f)] = (rise, fall)
                values = [rise, fall]
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"{where}: garbled line {line.strip()!r}") from None
        if not all(math.isfinite(v) and v > 0 for v in values):
            raise ModelError(f"{where}: {line.strip()!r} is not a positive finite value")

    missing = [code for code in codes if code not in grid]
    absent = [name for name in blocks.TABLE_FIGURES if name not in figures]
    if missing or absent or len(spacings) != SPACINGS:
        raise ModelError(f"{path}: {len(missing)} line codes, {len(absent)} figures and "
                         f"{SPACINGS - len(spacings)} TDC spacings missing")
    try:
        full = blocks.full_table(grid)
    except blocks.BlockError as error:
        raise ModelError(f"{path}: {error}") from None
    line = Line(full["rise"], full["fall"], figures["rx_duty_pct"] / 100, figures["drv_rise_ps"], figures["drv_fall_ps"])
    return line, Tdc([spacings[k] for k in range(1, SPACINGS + 1)])
