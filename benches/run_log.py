"""Run log of a post script"""

import os
from pathlib import Path


def log_path(arguments, error):
    """Return the file named on the command line, or the run's own log, raising error otherwise."""
    if len(arguments) > 1:
        raise error(f"expected at most one file, got {len(arguments)}")
    if arguments:
        return Path(arguments[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise error("no file given and SIGNOFF_DIR is not set")
    return Path(folder) / "run.log"
