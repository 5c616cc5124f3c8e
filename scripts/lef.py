"""LEF abstract writer for one built cell"""
import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rufmatch.views.lef import abstract  # noqa: E402
from rufmatch.views.ports import port_list  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--design", default="build/sizing/channel.json")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # read the ports and the layout, and write the abstract
    try:
        ports = port_list(args.cell, json.loads(Path(args.design).read_text()))
        text = abstract(args.gds, args.cell, ports)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"lef: {error}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"lef: {args.out}, {text.count('  PIN ')} pins, {text.count('RECT')} rectangles")


if __name__ == "__main__":
    main()
