import os
import sys

import measure
import receiver
import spice


def main():
    code, inside, low, high = receiver.two_point_trim()
    spice.emit("trim_code", code)
    if not inside:
        print(f"note: the null lies outside the code range, code {code} is its nearer end")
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
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"residual: {error}", file=sys.stderr)
        sys.exit(1)
