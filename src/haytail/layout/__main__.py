"""Build the drawn cells."""

import argparse
import tomllib
from pathlib import Path

from haytail.layout import export, pair, readback

ROOT = Path(__file__).resolve().parents[3]
PAIRS = ("ht_pair_n", "ht_pair_p")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m haytail.layout", description="draw the cells")
    parser.add_argument("--record", default=str(ROOT / "sizing" / "hand.toml"))
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(PAIRS))
    args = parser.parse_args(argv)

    with open(args.record, "rb") as handle:
        record = tomllib.load(handle)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        if cell not in PAIRS:
            parser.error(f"no generator for cell {cell}")
        design, used = pair.build(pair.spec_from_record(cell, record))
        path = export.write(design, used, out / f"{cell}.gds")
        problems = readback.compare(path, design)
        for problem in problems:
            print(f"{cell}: read-back: {problem}")
        if problems:
            raise SystemExit(f"{cell}: the GDS does not match the grid placement")
        print(f"{cell}: wrote {path}, read back {len(readback.placements(design))} instances")


if __name__ == "__main__":
    main()
