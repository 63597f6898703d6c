"""What every command bench does at its end: print its figures for the sign-off, or its error."""

import math
import os
import sys

# gain settings of the stage; a row names one through signoff's at key
GAINS = (4, 8)

# chopper settings: 0 holds state A, 1 chops (or holds state B where a bench holds one state)
CHOPS = (0, 1)


class SettingError(ValueError):
    """A mode setting that the stage does not have."""


class GainError(SettingError):
    """A gain setting that the stage does not have."""


class ChopError(SettingError):
    """A chopper setting that the stage does not have."""


def setting(name, noun, default, allowed, error):
    """The value of SIGNOFF_<name> as one of the allowed integers, or default when it is not set.

    signoff passes the value as the row writes it, so "8" and "8.0" are the same setting.
    """
    variable = f"SIGNOFF_{name}"
    text = os.environ.get(variable, str(default))
    try:
        value = float(text)
    except ValueError:
        raise error(f"{variable}={text!r} is no number") from None
    if value not in allowed:
        raise error(f"{variable}={text}: the stage has {noun} {' and '.join(map(str, allowed))} only")
    return int(value)


def gain():
    """The gain setting that the sign-off asks for in SIGNOFF_GAIN, or 4 when it names none."""
    return setting("GAIN", "gains", 4, GAINS, GainError)


def chop():
    """The chopper setting that the sign-off asks for in SIGNOFF_CHOP, or 0 when it names none."""
    return setting("CHOP", "chopper settings", 0, CHOPS, ChopError)


def environment(bench, names, hint=""):
    """The values of the named variables that signoff sets, or None once a missing one is reported."""
    try:
        return [os.environ[name] for name in names]
    except KeyError as missing:
        print(f"{bench}: {missing} is not set; run this bench through signoff{hint}", file=sys.stderr)
        return None


def report(bench, compute, errors):
    """Prints compute()'s figures as 'name = value' and returns 0, or prints the error and returns 1.

    A figure that is no finite number is an error too, and then no figure is printed.
    """
    try:
        figures = compute()
    except errors as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    if broken := [name for name, value in figures.items() if not math.isfinite(value)]:
        print(f"{bench}: {', '.join(broken)} is no finite number", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
