"""Command line of the searches on the model"""

import argparse
import os
import sys

import adler


def arguments(description, name):
    """A parser with the model's parameters and the run folder, build/NAME by default."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--params", help="model parameters (JSON); default: the model bench's block runs")
    parser.add_argument("--folder", default=None, help=f"run folder (default: $SIGNOFF_DIR or build/{name})")
    return parser


def prepare(args, name, parameters):
    """The run folder, the corner's parameters from parameters(args.params) and the compiled model."""
    folder = args.folder or os.environ.get("SIGNOFF_DIR") or os.path.join("build", name)
    data = parameters(args.params)
    osdi = adler.compile_model(os.path.join(folder, "osdi"))
    return folder, data, osdi


def run(main, name, errors):
    """Exit with main's status; one of errors, or a model error, is printed under name and exits 1."""
    try:
        sys.exit(main())
    except (*errors, adler.ModelError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
