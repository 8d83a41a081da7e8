"""Command line of the doc writers"""

import argparse
import sys


def arguments(docstring):
    """A parser named by the docstring's first line, with the doc to write."""
    parser = argparse.ArgumentParser(description=docstring.splitlines()[0])
    parser.add_argument("doc")
    return parser


def run(main, name, error, after=""):
    """Exit with main's status; an error is printed under name, then after, and exits 1."""
    try:
        sys.exit(main())
    except error as failure:
        print(f"{name}: {failure}{after}", file=sys.stderr)
        sys.exit(1)
