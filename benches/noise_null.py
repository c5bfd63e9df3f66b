"""Distance of the trimmed code from the true noise null, for the mismatch samples.

The residual bench now reads this figure in its own transient, as
ideal_residual_db. This bench runs the same trim and transient and prints
that figure under the name residual_db.
"""

import receiver
import spice


def main():
    code = receiver.trimmed_code()
    _, ideal = receiver.residuals_with_ideal(code, name="noise_null")
    receiver.emit_residual(*ideal)


if __name__ == "__main__":
    spice.main("noise_null", main)
