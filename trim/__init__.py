from trim.procedure import (
    BandChoice,
    TrimInputError,
    TrimResult,
    choose_band,
    choose_code,
    trim,
)

__all__ = [
    "BandChoice",
    "TrimInputError",
    "TrimResult",
    "choose_band",
    "choose_code",
    "trim",
]
