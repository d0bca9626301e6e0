"""The process corners: the kit's model section, supply and temperature of each, and the corners the library is
built at today (every stage that runs per corner takes them from here)."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str         # the section of the kit's cornerMOSlv.lib
    vdd: float
    temp: float


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0),
    "fast": Corner("fast", "mos_ff", 1.32, -40.0),
}

# The corners the library is characterised, checked, compared and sized at: the Liberty files, the truth check,
# the comparison table, the sizing targets and the clock buffer's search.
LIBRARY_CORNERS = ("typ", "slow")
