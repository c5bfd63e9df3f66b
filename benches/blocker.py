import gain
import measure
import receiver
import spice

BLOCKER_DBM = -10
OFFSET = 20e6
# The blocker shifts the transconductor's output by 120 to 170 mV as it starts,
# and the bias loop takes it back within about 1.5 us, so the blocked gain is
# read over the microsecond after that.
BLOCKED_SETTLE = 1.5e-6
# At the 100 ps step limit of the other benches the blocker's edges leave a
# broadband error of about 2.5 mV below 10 MHz at out_i, and the blocked gain
# wandered by 0.4 dB from one window to the next. At 25 ps it is 0.2 mV, and
# the gain is within 0.02 dB of a reltol 1e-4 run (design notes, Blocker).
STEP = 25e-12


def main():
    code = receiver.trimmed_code()

    clean_db, clean = gain.tone_gain(code, name="clean", step=STEP)
    spice.emit("gain_clean_db", clean_db)
    rest = measure.mean(clean["time"], clean["gm_out"], gain.SETTLE, gain.SETTLE + gain.WINDOW)

    drops = {}
    swings = {}
    for label, frequency in (("above", receiver.LO_FREQUENCY + OFFSET),
                             ("below", receiver.LO_FREQUENCY - OFFSET)):
        blocked_db, columns = gain.tone_gain(code, name=f"blocker_{label}",
                                             blocker=(BLOCKER_DBM, frequency),
                                             settle=BLOCKED_SETTLE, step=STEP)
        drops[label] = clean_db - blocked_db
        # the blocker's own component, apart from the LO edges at the same node
        swings[label] = abs(measure.phasor(columns["time"], columns["gm_out"], frequency,
                                           BLOCKED_SETTLE, BLOCKED_SETTLE + gain.WINDOW))
        spice.emit(f"gain_{label}_db", blocked_db)
        spice.emit(f"gain_drop_{label}_db", drops[label])
        spice.emit(f"gm_out_swing_{label}_mv", 1e3 * swings[label])
        # what is left of the shift at the start, over the read window
        shift = measure.mean(columns["time"], columns["gm_out"], BLOCKED_SETTLE,
                             BLOCKED_SETTLE + gain.WINDOW) - rest
        spice.emit(f"gm_out_shift_{label}_mv", 1e3 * shift)
    _, worst = measure.worst(drops)
    spice.emit("gain_drop_db", worst)


if __name__ == "__main__":
    spice.main("blocker", main)
