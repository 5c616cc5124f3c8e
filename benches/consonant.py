"""Consonant bench: the channel against its linear reference"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from rufmatch import records  # noqa: E402
from rufmatch.consonant_bench import BenchError, bench_lines, choice  # noqa: E402
from rufmatch.powerup import PowerUpError  # noqa: E402


def main():
    # read the run's choice of input
    try:
        picked = choice(os.environ)
    except BenchError as error:
        sys.exit(f"consonant: {error}")

    # run the bench, and file the run's record, solved or not
    try:
        values, lines = bench_lines(os.environ)
    except (BenchError, PowerUpError, OSError) as error:
        problem = records.file("consonant", os.environ, error=str(error), parameters=picked)
        sys.exit(f"consonant: {error}" + (f" (and {problem})" if problem else ""))
    problem = records.file("consonant", os.environ, figures=records.parse_figures(lines), parameters=picked)
    if problem:
        sys.exit(f"consonant: {problem}")

    # print the figures
    print("\n".join(lines))


if __name__ == "__main__":
    main()
