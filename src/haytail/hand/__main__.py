"""Run the hand-sizing deck at a corner, or gather the corners into tables."""

import argparse
import sys
from pathlib import Path

from haytail.hand import pair_op


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m haytail.hand",
                                     description="input-pair operating points at the 15 corners")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run the deck at one corner")
    run.add_argument("corner", help="a corner such as tt_27, ss_m40 or ff_85")
    run.add_argument("--out", help="figures to write (default build/hand_sizing/CORNER.json)")
    gather = commands.add_parser("tables", help="write the report's tables from every corner")
    gather.add_argument("--runs", default="build/hand_sizing", help="folder of the corner runs")
    gather.add_argument("--out", default="build/hand_sizing/tables.md")
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            pair_op.split_corner(args.corner)
            out = Path(args.out or f"build/hand_sizing/{args.corner}.json")
            out.parent.mkdir(parents=True, exist_ok=True)
            print(f"{args.corner}: running {pair_op.TEMPLATE} in {out.with_suffix('')}", flush=True)
            result = pair_op.measure(args.corner, out)
            figures = result["figures"]
            print(f"{args.corner}: {len(figures)} figures, N lowest VCM "
                  f"{figures['n_vsb100m_vcm_min']:.3f} V, P highest VCM "
                  f"{figures['p_vsb100m_vcm_max']:.3f} V; wrote {out}")
        else:
            results = pair_op.gather(args.runs)
            out = Path(args.out)
            out.write_text(pair_op.tables(results))
            print(f"hand sizing: {len(results)} corners, wrote {out}")
    except pair_op.HandError as error:
        print(f"hand sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
