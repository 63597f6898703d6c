"""What every command bench does at its end: print its figures for the sign-off, or its error."""

import os
import sys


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
