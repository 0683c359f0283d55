# ==============================================================================
# report.py : figure queue and post script runner
# ==============================================================================

import math
import os
import re
import sys
import traceback
from pathlib import Path

from .signals import MeasureError

NAME = re.compile(r"^[a-z][a-z0-9_]*$")

_queue = []


def figure(name, value):
    if not isinstance(name, str) or not NAME.match(name):
        raise MeasureError(f"figure name must be a lowercase identifier, got {name!r}")
    if isinstance(value, bool):
        raise MeasureError(f"figure {name} must be a number, got {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"figure {name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} is not finite ({value})")
    if any(queued == name for queued, _ in _queue):
        raise MeasureError(f"figure {name} is given twice")
    _queue.append((name, value))


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def run(main):
    try:
        main()
    except (Exception, SystemExit) as error:
        _queue.clear()
        sys.stdout.flush()
        if isinstance(error, MeasureError):
            message = str(error)
        elif isinstance(error, SystemExit):
            message = f"post script exited with code {error.code}"
        else:
            message = f"{type(error).__name__}: {error}"

        # Unexpected exceptions are bugs in the script, so their traceback
        # follows the message
        sys.stderr.write(f"ERROR: {message}\n")
        if not isinstance(error, (MeasureError, SystemExit)):
            traceback.print_exception(error, file=sys.stderr)
        sys.stderr.flush()
        sys.exit(1)

    lines = [f"{name} = {value:.6g}\n" for name, value in _queue]
    _queue.clear()
    sys.stdout.write("".join(lines))
    sys.stdout.flush()
    sys.exit(0)
