"""waimon correction and measurements"""

from waimon.correction import (
    CalibrationError,
    Calibration,
    LogCalibration,
    OutOfRangeError,
    calibrate,
    calibrate_log,
    calibrate_three_point,
    correct,
    correct_log,
    log_current,
    log_state,
    source_resistance,
)

__all__ = [
    "CalibrationError",
    "Calibration",
    "LogCalibration",
    "OutOfRangeError",
    "calibrate",
    "calibrate_log",
    "calibrate_three_point",
    "correct",
    "correct_log",
    "log_current",
    "log_state",
    "source_resistance",
]
