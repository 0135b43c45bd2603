"""Figures of the seg bench from its table of measured delays.

benches/seg.py writes seg_delays.txt in the run folder: one line per code, "C F D" with D in seconds
(rising edge, in -> out, one segment between a real driver and its next-stage load). The table holds
every C at F = 0 and at F = 63; other codes are used where they are. These functions read that table
and give the bench's figures:

  dc_ps        mean coarse step over C = 0..6 of D(C+1, F) - D(C, F), F = 0 and F = 63
  df_ps        mean fine step, (D(C, 63) - D(C, 0)) / 63 over every C
  d00_ps       D(0, 0)
  span_ps      D(7, 63) - D(0, 0)
  fine_overlap worst over C = 0..6 of (D(C, 63) - D(C, 0)) / (D(C + 1, 0) - D(C, 0))
  n_cs         dc / df, the coarse step in fine codes
  fine_inl_lsb worst distance of D(0, F) from the line through D(0, 0) and D(0, 63), in steps
  fine_dnl_lsb worst |D(0, F + 1) - D(0, F) - step| / step, step = (D(0, 63) - D(0, 0)) / 63
               (these two only when the table holds every F at C = 0)
  margin_short_pct  100 * J(417 ps) / J_max
  margin_long_pct   100 * (J_max - J(625 ps)) / J_max

J = C * n_cs + F is the joint code the loop walks; J_max = 7 * n_cs + 63. J(D) is interpolated in
the measured table in the coarse row the loop tracks in: the highest C whose D(C, 0) lies at or
below D (row 0 if none); F is interpolated linearly between the two measured fine codes of that row
that bracket D, and extrapolated with the row's end step beyond its ends (so a lock point outside
the range gives a negative margin instead of none).

The codes the full sweep measures form the grid. codes_to_run() picks, from a partial table, the grid
codes that still have to be measured so that each lock point is bracketed by the same two codes of
its row as in the full sweep, and the lock codes themselves. On a row whose delay grows with F the
margins and lock codes are then exactly those of the full sweep.
"""

NC, NF = 8, 64


def required():
    """Codes the bench must have measured."""
    return {(c, f) for c in range(NC) for f in (0, NF - 1)}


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


def row_pair(pts, target):
    """The two measured (F, D) points of a row that row_f draws its line through."""
    for a, b in zip(pts, pts[1:]):
        if a[1] <= target <= b[1] and b[1] > a[1]:
            return a, b
    if target < pts[0][1]:
        return pts[0], pts[1]
    return pts[-2], pts[-1]


def row_f(pts, target):
    """Fine code at which one coarse row reaches target, linear between measured codes."""
    (f0, lo), (f1, hi) = row_pair(pts, target)
    return f0 + (f1 - f0) * (target - lo) / (hi - lo)


def row_of(d, target):
    """The coarse row the loop tracks in: the highest C with D(C, 0) at or below target, else 0."""
    rows = [c for c in range(NC) if d[(c, 0)] <= target]
    return max(rows) if rows else 0


def j_of(d, n_cs, target):
    c = row_of(d, target)
    return c * n_cs + row_f(row(d, c), target)


def lock_code(d, target):
    """Whole code (C, F) at which the rising delay reaches target, in the row j_of uses."""
    c = row_of(d, target)
    f = int(round(row_f(row(d, c), target)))
    return c, min(max(f, 0), NF - 1)


def codes_to_run(d, grid, targets, window=2):
    """Grid codes not yet in d that bracket each target as the whole grid would, and the lock codes.

    d must hold required(); only its grid codes set the brackets and lock codes. Where the two
    measured codes around a target are not neighbours in the grid's row, the grid codes within window
    of the estimate and the nearest one each side of it are returned, with the three codes nearest
    the estimate as likely lock codes; run them and ask again until nothing is returned.
    """
    grid = set(grid)
    on_grid = {code: v for code, v in d.items() if code in grid}
    missing = sorted(required() - set(on_grid))
    if missing:
        raise ValueError(f'{len(missing)} required codes not measured, first {missing[0]}')
    need = set()
    for target in targets:
        c = row_of(on_grid, target)
        pts = row(on_grid, c)
        estimate = row_f(pts, target)
        (fa, _), (fb, _) = row_pair(pts, target)
        between = [f for cc, f in grid if cc == c and fa < f < fb]
        if not between:
            need.add(lock_code(on_grid, target))
            continue
        below = [f for f in between if f <= estimate]
        above = [f for f in between if f > estimate]
        near = {f for f in between if abs(f - estimate) <= window}
        near |= {max(below)} if below else set()
        near |= {min(above)} if above else set()
        guess = min(max(int(round(estimate)), 1), NF - 2)
        near |= {guess - 1, guess, guess + 1}
        need |= {(c, f) for f in near}
    return need - set(d)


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
    n_cs = dc / df
    j_max = (NC - 1) * n_cs + top
    out = {
        'dc_ps': dc * 1e12,
        'df_ps': df * 1e12,
        'd00_ps': d[(0, 0)] * 1e12,
        'span_ps': (d[(NC - 1, top)] - d[(0, 0)]) * 1e12,
        'fine_overlap': overlap,
        'n_cs': n_cs,
        'margin_short_pct': 100 * j_of(d, n_cs, short_s) / j_max,
        'margin_long_pct': 100 * (j_max - j_of(d, n_cs, long_s)) / j_max,
    }
    if all((0, f) in d for f in range(NF)):
        step0 = (d[(0, top)] - d[(0, 0)]) / top
        out['fine_inl_lsb'] = max(abs(d[(0, f)] - d[(0, 0)] - f * step0) for f in range(NF)) / step0
        out['fine_dnl_lsb'] = max(abs(d[(0, f + 1)] - d[(0, f)] - step0) for f in range(top)) / step0
    return out

