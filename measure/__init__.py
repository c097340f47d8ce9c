from .settle import ANY, FALL, RISE, SettleError, latest, settle_time
from .slew import slew_rate
from .waveform import WaveformError, read

__all__ = [
    "ANY",
    "FALL",
    "RISE",
    "SettleError",
    "WaveformError",
    "latest",
    "read",
    "settle_time",
    "slew_rate",
]
