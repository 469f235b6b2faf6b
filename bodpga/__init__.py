# ------------------------------------------------------------------------------
# __init__.py : measurement and post processing of the benches
# ------------------------------------------------------------------------------

from bodpga.measure import MeasurementError
from bodpga.waveform import DataFileError, read_table

__all__ = ["DataFileError", "MeasurementError", "read_table"]
