#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_noise.py  Phase noise of the 90° edge by source
# ------------------------------------------------------------------------------------------------
# usage: python3 doc/plot_noise.py RUN_FOLDER [PNG]
# RUN_FOLDER is a noise bench run (signoff sim ... noise --out RUN_FOLDER); PNG defaults to
# doc/noise_phase.png.

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402


def find_table(run):
    run = pathlib.Path(run)
    found = sorted(run.rglob(noise.TABLE_NAME)) if run.is_dir() else [run]
    if len(found) != 1:
        raise noise.NoiseError(f"{run}: {len(found)} files {noise.TABLE_NAME}, one expected")
    return found[0]


def title_of(path):
    for line in path.read_text().splitlines():
        if line.startswith("# noise bench"):
            return line[2:].replace("noise bench, ", "")
    raise noise.NoiseError(f"{path}: no title line")


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: plot_noise.py RUN_FOLDER [PNG]", file=sys.stderr)
        return 2
    out = pathlib.Path(argv[2]) if len(argv) == 3 else ROOT / "doc" / "noise_phase.png"
    try:
        table = find_table(argv[1])
        offsets, sources = noise.read_table(table)
        title = title_of(table)
    except noise.NoiseError as err:
        print(f"plot_noise: {err}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, (rj_fs, values) in sorted(sources.items(), key=lambda item: -item[1][0]):
        axes.semilogx(offsets, values, label=f"{name} ({rj_fs:.0f} fs)")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"90° edge, estimate by source: {title}", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
