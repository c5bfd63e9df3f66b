import os

import receiver
import spice


def main():
    code = receiver.trimmed_code()
    at_code, disabled, residual_db = receiver.residual(code)
    spice.emit("response_code_mv", 1e3 * at_code)
    spice.emit("response_disabled_mv", 1e3 * disabled)
    spice.emit("residual_db", residual_db)

    # mismatch samples also measure how far the trimmed code lies from the
    # true noise null
    if os.environ.get("SIGNOFF_SEED"):
        _, _, ideal_db = receiver.ideal_residual(code)
        spice.emit("noise_null_residual_db", ideal_db)


if __name__ == "__main__":
    spice.main("residual", main)
