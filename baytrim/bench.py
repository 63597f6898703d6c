"""What every command bench does at its end: print its figures for the sign-off, or its error."""

import os
import sys

# gain settings of the stage; a row names one through signoff's at key
GAINS = (4, 8)


class GainError(ValueError):
    """A gain setting that the stage does not have."""


def gain():
    """The gain setting that the sign-off asks for in SIGNOFF_GAIN, or 4 when it names none."""
    text = os.environ.get("SIGNOFF_GAIN", "4")
    try:
        value = float(text)
    except ValueError:
        raise GainError(f"SIGNOFF_GAIN={text!r} is no number") from None
    if value not in GAINS:
        raise GainError(f"SIGNOFF_GAIN={text}: the stage has gains {' and '.join(map(str, GAINS))} only")
    return int(value)


def environment(bench, names, hint=""):
    """The values of the named variables that signoff sets, or None once a missing one is reported."""
    try:
        return [os.environ[name] for name in names]
    except KeyError as missing:
        print(f"{bench}: {missing} is not set; run this bench through signoff{hint}", file=sys.stderr)
        return None


def report(bench, compute, errors):
    """Prints compute()'s figures as 'name = value' and returns 0, or prints the error and returns 1."""
    try:
        figures = compute()
    except errors as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
