#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# params.py  Logic bench parameters from a model bench run
# ------------------------------------------------------------------------------------------------
"""Writes one corner's line and TDC, from the model bench's block runs, as a parameter file."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import ModelError, params  # noqa: E402
from model.line import Line  # noqa: E402
from model.tdc import read_spacings  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="the model bench's run folder (signoff sim --out)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    run = pathlib.Path(args.run)
    folder = run / "spec" / "model" / args.corner
    line_path = folder / "block_line" / "line_table.txt"
    tdc_path = folder / "block_tdc" / "tdc_spacings.txt"
    try:
        Line.from_table(line_path)
        tdc = read_spacings(tdc_path)
        name = pathlib.Path(args.out).name
        header = ["-" * 96, f"{name}  Line and TDC of corner {args.corner} for the logic bench", "-" * 96,
                  f"written by benches/logic/params.py (make logic-params) from the model bench run {folder}"]
        params.write(args.out, line_path.read_text(), tdc, header)
        params.read(args.out)
    except (ModelError, OSError) as error:
        print(f"params: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"params: {args.out} from {folder}")


if __name__ == "__main__":
    main()
