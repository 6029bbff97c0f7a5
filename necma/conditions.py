"""Default values of the testbenches' parameters."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Conditions:
    """Default values of the decks' parameters; signoff sets each from a row's conditions."""
    vout: str
    rload: str
    cload: str
    tsettle: str
