"""The two sign-off corners: process, voltage, temperature and the RC set paired with each."""
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str        # Liberty library name suffix
    mos_lib: str     # section of the kit's cornerMOSlv.lib
    vdd: float       # V
    temp: float      # degrees C
    rc: str          # RC set of the block's extraction (plaxel.signoff.block.RC_SETS)


# The kit has one RC set (its OpenRCX rules hold one model, 0, and its platform one setRC.tcl): both corners use it.
TYP = Corner("typ_1p20V_25C", "mos_tt", 1.20, 25.0, "kit_rcx_model0")
SLOW = Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0, "kit_rcx_model0")
CORNERS = {"typ": TYP, "slow": SLOW}
