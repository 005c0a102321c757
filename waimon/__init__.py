"""waimon correction and measurements"""

from waimon.correction import (
    CalibrationError,
    Calibration,
    calibrate,
    correct,
)

__all__ = ["CalibrationError", "Calibration", "calibrate", "correct"]
