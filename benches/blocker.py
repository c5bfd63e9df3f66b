import sys

import numpy

import gain
import measure
import receiver
import spice

BLOCKER_DBM = -10
OFFSET = 20e6


def main():
    code, inside, _, _ = receiver.two_point_trim()
    spice.emit("trim_code", code)
    if not inside:
        print(f"note: the null lies outside the code range, code {code} is its nearer end")

    clean_db, _ = gain.tone_gain(code, name="clean")
    spice.emit("gain_clean_db", clean_db)

    drops = {}
    swings = {}
    for label, frequency in (("above", receiver.LO_FREQUENCY + OFFSET),
                             ("below", receiver.LO_FREQUENCY - OFFSET)):
        blocked_db, columns = gain.tone_gain(code, name=f"blocker_{label}",
                                             blocker=(BLOCKER_DBM, frequency))
        drops[label] = clean_db - blocked_db
        window = columns["time"] >= gain.SETTLE
        gm_out = columns["gm_out"][window]
        swings[label] = float(numpy.max(numpy.abs(gm_out - numpy.mean(gm_out))))
        spice.emit(f"gain_{label}_db", blocked_db)
        spice.emit(f"gain_drop_{label}_db", drops[label])
        spice.emit(f"gm_out_swing_{label}_mv", 1e3 * swings[label])
    _, worst = measure.worst(drops)
    spice.emit("gain_drop_db", worst)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"blocker: {error}", file=sys.stderr)
        sys.exit(1)
