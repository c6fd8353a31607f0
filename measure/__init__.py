import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def report(prefix, compute):
    """Run compute() in the run folder and print its figures, one 'name = value' a line.

    compute takes the run folder and returns the lines to print. An error is printed on
    stderr in one line under prefix and gives exit code 1, so that signoff reads no figure.
    """
    try:
        lines = compute(run_folder())
    except MeasurementError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    # a fault that the checks above did not foresee still ends in one line and no figure
    except (ArithmeticError, ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"{prefix}: cannot measure: {type(error).__name__}: {error}".splitlines()[0], file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0
