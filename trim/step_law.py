"""Designed step law of the trim ladder: VREF change from code 32, in mV.

The string units of trim_ladder shrink towards the top tap so that every step is
1.5 mV at typical; code 32 is the middle and carries no offset.

The fixed part of each trim section is three quarters res_generic_nd, so the step
follows the nd/poly sheet ratio, the same ratio that moves VREF off 1.200 V at a
process corner (the curvature-fit note gives the reason). The reading at code 32
therefore also tells the step: the step grows by SHEET_SLOPE_PER_MV for each mV of
error. That slope is the mean of the two resistor corners of the trim bench on the
schematic (step +11.6 % at +27.7 mV, -7.6 % at -19.0 mV, both against tt); the
mismatch samples were not used to set it.
"""

from trim.arithmetic import CODES, MIDDLE

STEP_MV = 1.5
SHEET_SLOPE_PER_MV = 0.0041


def law_mv(error_mv):
    """VREF(code) - VREF(32) for every code, in mV, for a part read error_mv off 1.200 V."""
    step = STEP_MV * (1 + SHEET_SLOPE_PER_MV * error_mv)
    return [step * (code - MIDDLE) for code in range(CODES)]
