"""Distance of the trimmed code from the true noise null, for the mismatch samples.

The two-point trim finds the code with the injector, as the controller does.
An ideal floating current across each main I input resistor (the series test
voltage that the noise of Rt sees) then gives its own residual at that code.
A source-sink mismatch in the injector that moved the calibration null away
from the noise null would show here, while the test residual rows, which
measure the same false null, would still pass.
"""

import receiver
import spice


def main():
    code = receiver.trimmed_code()
    at_code, disabled, residual_db = receiver.ideal_residual(code)
    receiver.emit_residual(at_code, disabled, residual_db)


if __name__ == "__main__":
    spice.main("noise_null", main)
