"""A code's phase against code 0000 at the same corner, from the run folders of bench phase."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import phase
from .model import check_run
from .post import logged, phase_phasor

CODE_IN_NAME = re.compile(r"_code_[^_]+")


def parse_code(text):
    if not re.fullmatch(r"[01]{4}", text):
        raise SystemExit(f"a code is four binary digits, not '{text}'")
    return int(text, 2)


def read_runs(folder):
    """{conditions: {code: phasor}} over the run folders in folder, the conditions being a run's name without its code."""
    folder = Path(folder)
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise SystemExit(f"{folder} holds no runs of bench phase")

    found = {}
    for run in runs:
        if not (run / "run.sp").is_file():
            raise SystemExit(f"{run} has no run.sp, so it is not a finished run")
        check_run(run)
        value = logged(run, "symbol")
        code = int(round(value))
        if code != value or not 0 <= code < phase.CODES:
            raise SystemExit(f"{run} ran code {value:g}, which is no symbol")
        codes = found.setdefault(CODE_IN_NAME.sub("", run.name), {})
        if code in codes:
            raise SystemExit(f"{run} repeats code {code:04b}")
        codes[code] = phase_phasor(run)
    return found


def describe(code, phasor, reference, conditions):
    """One line: phase from code 0000 beside the nominal k x 22.5 deg, phase against the LO, fundamental."""
    weaker, stronger = sorted((abs(phasor), abs(reference)))
    if not weaker > phase.WEAK_FRACTION * stronger:
        raise SystemExit(f"at {conditions} the fundamentals of code {code:04b} and code 0000 are "
                         f"{2e3 * abs(phasor):.1f} and {2e3 * abs(reference):.1f} mVpp, one under a quarter of the other")
    against_lo = phase.wrap(math.degrees(np.angle(phasor)))
    relative = phase.wrap(against_lo - math.degrees(np.angle(reference)))
    nominal = phase.wrap(code * phase.STEP_DEG)
    return (f"code {code:04b} at {conditions}: {relative:.2f} deg from code 0000 (nominal {nominal:.2f} deg, "
            f"off by {phase.wrap(relative - nominal):+.2f} deg), {against_lo:.2f} deg from the LO, "
            f"fundamental {2e3 * abs(phasor):.1f} mVpp")


def report(folder, code):
    lines = []
    for conditions, codes in sorted(read_runs(folder).items()):
        if 0 not in codes or code not in codes:
            missing = " and ".join(f"{value:04b}" for value in sorted({0, code} - set(codes)))
            raise SystemExit(f"{folder} has no run of code {missing} at {conditions}")
        if set(codes) != {0, code}:
            others = ", ".join(f"{value:04b}" for value in sorted(set(codes) - {0, code}))
            raise SystemExit(f"{folder} also holds code {others} at {conditions}")
        lines.append(describe(code, codes[code], codes[0], conditions))
    return lines


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m donvec.relative RUN_FOLDERS CODE")
    print("\n".join(report(sys.argv[1], parse_code(sys.argv[2]))))
