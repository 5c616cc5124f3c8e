"""xschem netlist of one testbench schematic"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rufmatch.views.xschem import XschemError, netlist  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("schematic")
    parser.add_argument("--rcfile", default="views/xschem/xschemrc")
    parser.add_argument("--out", required=True, help="folder of the netlist")
    args = parser.parse_args()

    # netlist the schematic in batch mode
    try:
        path = netlist(args.schematic, args.out, args.rcfile)
    except (OSError, XschemError) as error:
        sys.exit(f"xschem: {error}")
    print(f"xschem: {path}")


if __name__ == "__main__":
    main()
