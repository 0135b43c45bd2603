#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# tuning.py  Segment tuning curves D(C, F) per corner
# ------------------------------------------------------------------------------------------------
"""Plot the seg bench's measured rising delays D(C, F), one panel a corner.

Each argument is a seg bench run folder (signoff sim ... seg --corner X --out FOLDER); the table
is FOLDER/spec/seg/X/seg_delays.txt. Points are measured codes; straight lines join them.
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import seg_post  # noqa: E402

QUARTER_PS = {600: 1e6 / 600 / 4, 400: 1e6 / 400 / 4}
CORNER_ORDER = ("tt", "ss", "ff")


def find_table(folder):
    """(corner, table path) of one seg run folder; fails unless exactly one table is there."""
    tables = sorted(pathlib.Path(folder).glob("spec/seg/*/seg_delays.txt"))
    if len(tables) != 1:
        raise SystemExit(f"tuning.py: {folder} holds {len(tables)} seg tables, 1 needed")
    return tables[0].parent.name, tables[0]


def rows(table):
    """{C: [(F, D in ps), ...]} with F ascending."""
    delays = seg_post.read_table(table)
    out = {}
    for (c, f), d in sorted(delays.items()):
        out.setdefault(c, []).append((f, d * 1e12))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="seg bench run folders")
    parser.add_argument("-o", "--out", default=str(ROOT / "doc" / "tuning.png"))
    args = parser.parse_args()

    runs = dict(find_table(folder) for folder in args.folders)
    corners = [c for c in CORNER_ORDER if c in runs] + sorted(set(runs) - set(CORNER_ORDER))
    if len(corners) != len(args.folders):
        raise SystemExit("tuning.py: two run folders of one corner")

    figure, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.6), sharey=True, dpi=100)
    axes = [axes] if len(corners) == 1 else list(axes)
    colours = plt.get_cmap("viridis")

    # one panel a corner
    for ax, corner in zip(axes, corners):
        for c, points in rows(runs[corner]).items():
            f, d = zip(*points)
            ax.plot(f, d, "-o", ms=2.5, lw=1, color=colours(c / 7.5), label=f"C = {c}")
        for mhz, quarter in QUARTER_PS.items():
            ax.axhline(quarter, ls="--", lw=0.8, color="0.4")
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("fine code F", fontsize=8)
        ax.set_xlim(-2, 65)
        ax.tick_params(labelsize=7)
        ax.grid(lw=0.3, color="0.85")
    axes[0].set_ylabel("segment delay, rising (ps)", fontsize=8)
    for mhz, quarter in QUARTER_PS.items():
        axes[-1].text(66, quarter, f"T/4 at\n{mhz} MHz", ha="left", va="center", fontsize=6, color="0.3",
                      clip_on=False)
    axes[0].legend(fontsize=6, loc="upper left", ncol=2, frameon=False)

    names = ", ".join(pathlib.Path(folder).name for folder in args.folders)
    figure.text(0.01, 0.005, f"made by doc/plots/tuning.py from seg bench runs {names} (schematic)",
                fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.out, metadata={"Software": "doc/plots/tuning.py",
                                        "Description": f"generated from seg bench runs {names}"})
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
