"""Designed step law of the trim ladder: VREF change from code 32, in mV.

The string units of trim_ladder shrink towards the top tap so that every step is
1.5 mV at typical (the ladder's design comment gives the reason); code 32 is the
middle and carries no offset. The production trim picks its code from this law.
"""

STEP_MV = 1.5
LAW_MV = [STEP_MV * (code - 32) for code in range(64)]
