"""The tester's f0 prediction from the DC test current.

f0 = ITEST / (RATIO * 2 pi * C * n * U_T), read with the test mode enabled at a known die temperature.
C is the state node's capacitance (MIM, native gates and wiring, C1 and C2 averaged) from the core block
bench at tt on the extracted core; n is the loop's effective slope factor at tt, (ITEST/RATIO)/(2 pi f0 C
U_T) from the testmode bench on the extracted core, against 1.46 for a lone E-cell device.
"""

import math

from spilda._validate import number
from spilda.oppoint import thermal_voltage

RATIO = 100              # ITEST / I_O: the private 2 I_O copy times the test mirror's 50
CAPACITANCE = 23.1e-12   # F, mean of C1 22.93 pF and C2 23.26 pF (core block bench, tt, extracted core)
SLOPE = 1.385            # testmode bench, tt, extracted core, with the private copy cascoded (1.394 without)


def predicted_f0(itest, temp_c):
    """f0 in Hz predicted from ITEST in amperes (positive, as the pad sinks it) at temp_c in Celsius."""
    itest = number(itest, "itest")
    if not itest > 0:
        raise ValueError(f"itest must be a positive current, got {itest!r}")
    return itest / RATIO / (2 * math.pi * CAPACITANCE * SLOPE * thermal_voltage(temp_c))
