# ==============================================================================
# __init__.py   duty-cycle and modulation measurement
# ==============================================================================

import importlib

from .duty import (Lock, LockPeriods, Periods, Static, check_lock, per_period_duty,
                   static_duty)
from .waveform import Level, MeasureError, Table, read_table

# The command-line modules load on first use, because importing them here would
# make 'python3 -m measure.tone' warn that the module is already loaded.
_LATER = {
    "ToneFit": "tone", "fit_after_ready": "tone", "fit_tone": "tone", "fit_tones": "tone",
    "selectivity_db": "tone",
    "Wake": "wake", "WakeCase": "wake", "wake_figures": "wake",
}

__all__ = [
    "Level", "Lock", "LockPeriods", "MeasureError", "Periods", "Static", "Table", "ToneFit",
    "Wake", "WakeCase", "check_lock", "fit_after_ready", "fit_tone", "fit_tones",
    "per_period_duty", "read_table", "selectivity_db", "static_duty", "wake_figures",
]


def __getattr__(name):
    if name in _LATER:
        return getattr(importlib.import_module(f".{_LATER[name]}", __name__), name)
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
