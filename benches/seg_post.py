"""Figures of the seg bench from its table of measured delays.

benches/seg.py writes seg_delays.txt in the run folder: one line per code, "C F D" with D in seconds
(rising edge, in -> out, one segment between a real driver and its next-stage load). The bench
sweeps every C at F = 0 and at F = 63, and every F at C = 0; other codes (every fourth F at C = 7)
are used where they are. These functions read that table and give the bench's figures:

  dc_ps        mean coarse step over C = 0..6 of D(C+1, F) - D(C, F), F = 0 and F = 63
  df_ps        mean fine step, (D(C, 63) - D(C, 0)) / 63 over every C
  d00_ps       D(0, 0)
  span_ps      D(7, 63) - D(0, 0)
  fine_overlap worst over C = 0..6 of (D(C, 63) - D(C, 0)) / (D(C + 1, 0) - D(C, 0))
  n_cs         dc / df, the coarse step in fine codes
  fine_inl_lsb worst distance of D(0, F) from the line through D(0, 0) and D(0, 63), in steps
  fine_dnl_lsb worst |D(0, F + 1) - D(0, F) - step| / step, step = (D(0, 63) - D(0, 0)) / 63
  margin_short_pct  100 * J(417 ps) / J_max
  margin_long_pct   100 * (J_max - J(625 ps)) / J_max

J = C * n_cs + F is the joint code the loop walks; J_max = 7 * n_cs + 63. J(D) is interpolated in
the measured table in the coarse row the loop tracks in: the highest C whose D(C, 0) lies at or
below D (row 0 if none); F is interpolated linearly between the two measured fine codes of that row
that bracket D, and extrapolated with the row's end step beyond its ends (so a lock point outside
the range gives a negative margin instead of none).
"""

NC, NF = 8, 64


def required():
    """Codes the bench must have measured."""
    need = {(c, f) for c in range(NC) for f in (0, NF - 1)}
    need |= {(0, f) for f in range(NF)}
    return need


def read_table(path):
    """Return {(C, F): D in seconds}; raise ValueError on a garbled line, a repeated code or a
    missing required code."""
    d = {}
    with open(path) as fh:
        for ln, line in enumerate(fh, 1):
            s = line.split()
            if not s or s[0].startswith('#'):
                continue
            if len(s) != 3:
                raise ValueError(f'{path}:{ln}: expected "C F D", got {line.strip()!r}')
            try:
                c, f, v = int(float(s[0])), int(float(s[1])), float(s[2])
            except ValueError:
                raise ValueError(f'{path}:{ln}: not numbers: {line.strip()!r}') from None
            if not (0 <= c < NC and 0 <= f < NF):
                raise ValueError(f'{path}:{ln}: code ({c}, {f}) out of range')
            if not (0.0 < v < 1e-8):
                raise ValueError(f'{path}:{ln}: delay {v} s is not a segment delay')
            if (c, f) in d:
                raise ValueError(f'{path}:{ln}: code ({c}, {f}) given twice')
            d[(c, f)] = v
    missing = sorted(required() - set(d))
    if missing:
        raise ValueError(f'{path}: {len(missing)} required codes missing, first {missing[0]}')
    return d


def row(d, c):
    """Measured (F, D) pairs of coarse row c, F ascending."""
    return sorted((f, v) for (cc, f), v in d.items() if cc == c)


def row_f(pts, target):
    """Fine code at which one coarse row reaches target, linear between measured codes."""
    for (f0, lo), (f1, hi) in zip(pts, pts[1:]):
        if lo <= target <= hi and hi > lo:
            return f0 + (f1 - f0) * (target - lo) / (hi - lo)
    (fa, da), (fb, db) = pts[0], pts[1]
    if target < da:
        return fa + (target - da) * (fb - fa) / (db - da)
    (fa, da), (fb, db) = pts[-2], pts[-1]
    return fb + (target - db) * (fb - fa) / (db - da)


def j_of(d, n_cs, target):
    rows = [c for c in range(NC) if d[(c, 0)] <= target]
    c = max(rows) if rows else 0
    return c * n_cs + row_f(row(d, c), target)


def lock_code(d, target):
    """Whole code (C, F) at which the rising delay reaches target, in the row j_of uses."""
    rows = [c for c in range(NC) if d[(c, 0)] <= target]
    c = max(rows) if rows else 0
    f = int(round(row_f(row(d, c), target)))
    return c, min(max(f, 0), NF - 1)


def rise_fall(rise, fall):
    """Worst |fall - rise| in seconds over the codes of two tables that hold the same codes."""
    if not rise or set(rise) != set(fall):
        raise ValueError('the rise and fall tables hold different codes')
    return max(abs(fall[k] - rise[k]) for k in rise)


def figures(d, short_s=417e-12, long_s=625e-12):
    """Figures from {(C, F): D}; a full 8 x 64 list of lists d[C][F] is accepted too."""
    if isinstance(d, list):
        d = {(c, f): d[c][f] for c in range(NC) for f in range(NF)}
    top = NF - 1
    dc = sum(d[(c + 1, f)] - d[(c, f)] for c in range(NC - 1) for f in (0, top)) / (2 * (NC - 1))
    df = sum(d[(c, top)] - d[(c, 0)] for c in range(NC)) / (NC * top)
    if dc <= 0 or df <= 0:
        raise ValueError(f'delay does not grow with the code: dc = {dc}, df = {df}')
    overlap = min((d[(c, top)] - d[(c, 0)]) / (d[(c + 1, 0)] - d[(c, 0)]) for c in range(NC - 1))
    step0 = (d[(0, top)] - d[(0, 0)]) / top
    inl = max(abs(d[(0, f)] - d[(0, 0)] - f * step0) for f in range(NF)) / step0
    dnl = max(abs(d[(0, f + 1)] - d[(0, f)] - step0) for f in range(top)) / step0
    n_cs = dc / df
    j_max = (NC - 1) * n_cs + top
    return {
        'dc_ps': dc * 1e12,
        'df_ps': df * 1e12,
        'd00_ps': d[(0, 0)] * 1e12,
        'span_ps': (d[(NC - 1, top)] - d[(0, 0)]) * 1e12,
        'fine_overlap': overlap,
        'n_cs': n_cs,
        'fine_inl_lsb': inl,
        'fine_dnl_lsb': dnl,
        'margin_short_pct': 100 * j_of(d, n_cs, short_s) / j_max,
        'margin_long_pct': 100 * (j_max - j_of(d, n_cs, long_s)) / j_max,
    }

