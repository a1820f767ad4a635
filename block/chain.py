"""Netlist of the first block: lanes of inverters under sleep control."""

import argparse
import sys
from pathlib import Path

CELLS = ("SSK_INV_X1", "VBB_INV_X1")
MODULE = "sleep_chain"


def netlist(lanes, depth):
    if lanes < 1 or depth < 1:
        raise ValueError("lanes and depth must be at least 1")
    lines = [
        f"// {MODULE}, written by block/chain.py with {lanes} lanes of {depth} cells; do not edit",
        f"module {MODULE} (lane_in, lane_out, S, SB);",
        f"  input [{lanes - 1}:0] lane_in;",
        f"  output [{lanes - 1}:0] lane_out;",
        "  input S;",
        "  input SB;",
    ]
    for lane in range(lanes):
        lines.append(f"  wire [{depth - 2}:0] lane{lane};" if depth > 1 else "")
    for lane in range(lanes):
        for stage in range(depth):
            source = f"lane_in[{lane}]" if stage == 0 else f"lane{lane}[{stage - 1}]"
            sink = f"lane_out[{lane}]" if stage == depth - 1 else f"lane{lane}[{stage}]"
            cell = CELLS[stage % 2]
            lines.append(f"  {cell} lane{lane}_stage{stage} (.A({source}), .S(S), .SB(SB), .Y({sink}));")
    lines += ["endmodule", ""]
    return "\n".join(line for line in lines if line)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 block/chain.py")
    parser.add_argument("--lanes", type=int, default=8)
    parser.add_argument("--depth", type=int, default=26)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        text = netlist(args.lanes, args.depth)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text + "\n")
    print(f"wrote {args.out}: {args.lanes * args.depth} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
