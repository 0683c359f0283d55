# ==============================================================================
# __init__.py : measurement library for bench post scripts
# ==============================================================================

from . import raw, report, signals
from .raw import RawError, read_raw
from .signals import MeasureError
