"""Netlist writer for one block"""
import argparse
import importlib
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rufmatch.netlist import subcircuit


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("block")
    parser.add_argument("--design", default="build/sizing/channel.json")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # read the design values
    design = json.loads(Path(args.design).read_text())
    module = importlib.import_module(f"blocks.{args.block}")

    # write the subcircuit
    text = f"* {args.block}, written by scripts/netlist.py from {args.design}\n"
    text += subcircuit(args.block, module.schematic(design))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"netlist: {args.out}")


if __name__ == "__main__":
    main()
