"""The blocker bench's tones held for several microseconds, with the gain
drop read over successive windows, to show where the blocked gain settles."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gain  # noqa: E402
from blocker import BLOCKER_DBM, OFFSET, STEP  # noqa: E402
import measure  # noqa: E402
import receiver  # noqa: E402
import spice  # noqa: E402

HOLD = 5e-6
STRIDE = 0.5e-6


def gains(columns):
    """Gain over each 1 us Hann window from the bench's own start, a stride apart."""
    time = columns["time"]
    starts = [gain.SETTLE + index * STRIDE
              for index in range(int(round((HOLD - gain.SETTLE - gain.WINDOW) / STRIDE)) + 1)]
    values = []
    for start in starts:
        output = measure.phasor(time, columns["out_i"], gain.IF, start, start + gain.WINDOW)
        pin = measure.phasor(time, columns["pin"], gain.RF, start, start + gain.WINDOW)
        values.append(20 * math.log10(abs(output) / abs(pin)))
    return starts, values


def main():
    code = receiver.trimmed_code()
    # the bench's tones, held for HOLD
    hold = dict(settle=gain.SETTLE, window=HOLD - gain.SETTLE, step=STEP)
    _, clean = gain.tone_gain(code, name="clean", **hold)
    blocked = {label: gain.tone_gain(code, name=f"blocker_{label}", blocker=(BLOCKER_DBM, frequency), **hold)[1]
               for label, frequency in (("above", receiver.LO_FREQUENCY + OFFSET),
                                        ("below", receiver.LO_FREQUENCY - OFFSET))}
    starts, reference = gains(clean)
    for label, columns in blocked.items():
        _, values = gains(columns)
        for start, clean_db, blocked_db in zip(starts, reference, values):
            spice.emit(f"drop_{label}_from_{1e9 * start:.0f}ns_db", clean_db - blocked_db)


if __name__ == "__main__":
    spice.main("blocker_drift", main)
