import os
import sys
from pathlib import Path


class MeasurementError(ValueError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def report(prefix, compute):
    """Run compute() in the run folder and print its figures, one 'name = value' a line.

    compute takes the run folder and returns the lines to print. A MeasurementError is
    printed on stderr under prefix and gives exit code 1, so that signoff reads no figure.
    """
    try:
        lines = compute(run_folder())
    except MeasurementError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
