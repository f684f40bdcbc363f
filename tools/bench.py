# ----------------------------------------------------------------
# bench.py  environment of a post script run by signoff
# ----------------------------------------------------------------
import os
import sys
from pathlib import Path

from .power import PowerError
from .record import RecordError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise RecordError("SIGNOFF_DIR does not name the run's folder")
    return Path(folder)


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise RecordError(f"SIGNOFF_{name} is not set")
    return value


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main_guard(function):
    """Run a post script's main; a measurement that cannot be made exits non-zero with its reason."""
    try:
        function(sys.argv[1:])
    except (RecordError, PowerError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
