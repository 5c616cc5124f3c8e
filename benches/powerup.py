"""Power a block up, then run its bench"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rufmatch import records  # noqa: E402
from rufmatch.powerup import PowerUpError, corner_conditions, solve  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="bench deck with ramped sources")
    parser.add_argument("--cell", default="bandpass")
    parser.add_argument("--diode", help="net whose diode-connected devices carry the bias")
    parser.add_argument("--diode-pa", action="append", default=[], metavar="NET",
                        help="net whose diode-connected devices' current is printed in pA as NET_diode_pa")
    parser.add_argument("--corners", metavar="LIMITS",
                        help="limits file whose corner of this run gives the nominal temperature and supply, "
                             "so that a crossing starts from its corner's nominal point")
    args = parser.parse_args()

    # read where signoff put this run
    try:
        header, netlist, folder = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner = corner_conditions(args.corners, os.environ["SIGNOFF_CORNER"]) if args.corners else None
    except KeyError as missing:
        sys.exit(f"powerup: {missing.args[0]} is not set")
    except PowerUpError as error:
        sys.exit(f"powerup: {error}")

    # ramp and solve, and file the run's record, solved or not
    print(f"powerup: {args.bench} in {folder}", file=sys.stderr)
    bench = Path(args.bench).stem
    try:
        figures = solve(args.bench, header, netlist, folder, args.cell, args.diode, small=args.diode_pa,
                        corner=corner)
    except (PowerUpError, OSError) as error:
        problem = records.file(bench, os.environ, error=str(error))
        sys.exit(f"powerup: {error}" + (f" (and {problem})" if problem else ""))
    problem = records.file(bench, os.environ, figures=records.parse_figures(figures))
    if problem:
        sys.exit(f"powerup: {problem}")

    # print the figures
    print("\n".join(figures))


if __name__ == "__main__":
    main()
