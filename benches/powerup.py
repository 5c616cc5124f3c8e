"""Power a block up, then run its bench"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rufmatch.powerup import PowerUpError, solve  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="bench deck with ramped sources")
    parser.add_argument("--cell", default="bandpass")
    parser.add_argument("--diode", help="net whose diode-connected devices carry the bias")
    args = parser.parse_args()

    # read where signoff put this run
    try:
        header, netlist, folder = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        sys.exit(f"powerup: {missing.args[0]} is not set")

    # ramp, solve and print the figures
    print(f"powerup: {args.bench} in {folder}", file=sys.stderr)
    try:
        figures = solve(args.bench, header, netlist, folder, args.cell, args.diode)
    except (PowerUpError, OSError) as error:
        sys.exit(f"powerup: {error}")
    print("\n".join(figures))


if __name__ == "__main__":
    main()
