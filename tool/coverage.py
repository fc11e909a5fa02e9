import argparse
import math
import re
import shutil
import sys
from pathlib import Path

from tool import session
from tool.montecarlo import LIMITS, ResultError, binding_rows

CONFIGURATION = "signoff/sbmixer.toml"
ROW = "trim_coverage"
CORNER = "tt"
OUT = "build/coverage-check"
TIMEOUT_S = 900

# The switch_halved fault's entry names this text in its says, so it is printed only for a coverage below the limit.
CAUGHT = "trim range does not cover the offset"


class CheckError(Exception):
    pass


def coverage_row(limits=LIMITS):
    """The bench, the figure and the lower limit of the trim coverage row."""
    try:
        row = binding_rows(limits)[ROW]
    except ResultError as error:
        raise CheckError(str(error))
    except KeyError:
        raise CheckError(f"{limits} has no binding row {ROW}")
    bench, _, figure = row.get("figure", "").partition(".")
    if not bench or not figure or "min" not in row:
        raise CheckError(f"{limits}: row {ROW} has no figure BENCH.NAME or no min")
    return bench, figure, float(row["min"])


def command(bench, out):
    # Relative paths only, since signoff runs a fault's command in a copy of the project.
    return [
        "signoff", "sim", CONFIGURATION, bench, "--schematic", "--corner", CORNER, "--samples", "0", "-j", "1",
        "--out", out,
    ]


def read_coverage(folder, bench, figure):
    """The figure that the deck printed once in the run's log, after a post script that found nothing wrong."""
    run_folder = Path(folder) / "spec" / bench / CORNER
    post = run_folder / "post.log"
    if not post.is_file():
        raise CheckError(f"{post} not found")
    errors = [line for line in post.read_text().splitlines() if line.startswith(f"{bench}:")]
    if errors:
        raise CheckError(f"{post}: the post script failed: {errors[0]}")
    log = run_folder / "run.log"
    if not log.is_file():
        raise CheckError(f"{log} not found")
    printed = re.findall(rf"^\s*{re.escape(figure)}\s*=(.*)$", log.read_text(), re.MULTILINE)
    if len(printed) != 1:
        raise CheckError(f"{log} prints {figure} {len(printed)} times, not once")
    try:
        value = float(printed[0])
    except ValueError:
        raise CheckError(f"{log}: {figure} is not a number: {printed[0].strip()}")
    if not math.isfinite(value):
        raise CheckError(f"{log}: {figure} is not finite: {printed[0].strip()}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m tool coverage-check",
        description="Runs the offset bench on the schematic at tt without mismatch and checks the trim coverage.",
    )
    parser.add_argument("--out", default=OUT, help="the signoff sim run folder, emptied first")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds allowed for the run")
    parser.add_argument("--limits", default=str(LIMITS))
    arguments = parser.parse_args(argv)

    try:
        bench, figure, minimum = coverage_row(arguments.limits)
        shutil.rmtree(arguments.out, ignore_errors=True)
        if Path(arguments.out).exists():
            raise CheckError(f"{arguments.out} could not be emptied")
        session.run(command(bench, arguments.out), arguments.timeout)
        value = read_coverage(arguments.out, bench, figure)
    except (CheckError, session.SessionError, OSError) as error:
        print(f"coverage-check: no result: {error}", file=sys.stderr)
        return 2

    print(f"{figure} = {value:g}")
    if not value >= minimum:
        print(f"coverage-check: {CAUGHT}, {figure} below {minimum:g}")
        return 1
    print(f"coverage-check: trim range covers the offset, {figure} at least {minimum:g}")
    return 0
