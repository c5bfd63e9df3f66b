import gain
import measure
import receiver
import spice

BLOCKER_DBM = -10
OFFSET = 20e6


def main():
    code = receiver.trimmed_code()

    clean_db, _ = gain.tone_gain(code, name="clean")
    spice.emit("gain_clean_db", clean_db)

    drops = {}
    swings = {}
    for label, frequency in (("above", receiver.LO_FREQUENCY + OFFSET),
                             ("below", receiver.LO_FREQUENCY - OFFSET)):
        blocked_db, columns = gain.tone_gain(code, name=f"blocker_{label}",
                                             blocker=(BLOCKER_DBM, frequency))
        drops[label] = clean_db - blocked_db
        # the blocker's own component, apart from the LO edges at the same node
        swings[label] = abs(measure.phasor(columns["time"], columns["gm_out"], frequency,
                                           gain.SETTLE, gain.SETTLE + gain.WINDOW))
        spice.emit(f"gain_{label}_db", blocked_db)
        spice.emit(f"gain_drop_{label}_db", drops[label])
        spice.emit(f"gm_out_swing_{label}_mv", 1e3 * swings[label])
    _, worst = measure.worst(drops)
    spice.emit("gain_drop_db", worst)


if __name__ == "__main__":
    spice.main("blocker", main)
