"""Zero shift and ripple benches of the channel"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rufmatch import records  # noqa: E402
from rufmatch.powerup import PowerUpError  # noqa: E402
from rufmatch.shift import BENCHES, ShiftError, bench_lines  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    args = parser.parse_args()

    # run the bench, and file the run's record, solved or not
    try:
        lines = bench_lines(args.bench, os.environ)
    except (ShiftError, PowerUpError, OSError) as error:
        problem = records.file(args.bench, os.environ, error=str(error))
        sys.exit(f"{args.bench}: {error}" + (f" (and {problem})" if problem else ""))
    problem = records.file(args.bench, os.environ, figures=records.parse_figures(lines))
    if problem:
        sys.exit(f"{args.bench}: {problem}")

    # print the figures
    print("\n".join(lines))


if __name__ == "__main__":
    main()
