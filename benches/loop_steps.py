"""Steps of each TIA and of the summer with the LO running: the test current
flips its polarity and the code steps across the range, as in the
calibration, and each loop's differential output is judged for overshoot and
ringing after its running average over one LO period."""
import receiver
import settle
import spice

# (code, polarity) a slot; the first carries the start of the LO
SCHEDULE = ((0, 0), (0, 1), (0, 0), (63, 0), (63, 1))
PROBES = {
    "main_i": ("xrx.moip", "xrx.moin"),
    "aux_i": ("xrx.aoip", "xrx.aoin"),
    "summer_i": ("out_ip", "out_in"),
}
# a step under this share of a loop's largest step is not judged (the code
# step does not move the TIAs)
SMALLEST_STEP = 0.05


def main():
    slots = [receiver.Slot(code, polarity) for code, polarity in SCHEDULE]
    columns = receiver.test_transient("loop_steps", slots, probes=PROBES)
    windows = receiver.slot_windows(slots)
    period = 1 / receiver.LO_FREQUENCY
    for column in PROBES:
        shapes = {index: settle.step_shape(columns["time"], columns[column], *windows[index], period)
                  for index in range(1, len(slots))}
        largest = max(abs(shape["step"]) for shape in shapes.values())
        judged = {index: shape for index, shape in shapes.items()
                  if abs(shape["step"]) >= SMALLEST_STEP * largest}
        for index, shape in shapes.items():
            spice.emit(f"{column}_step{index}_mv", 1e3 * shape["step"])
            if index in judged:
                spice.emit(f"{column}_step{index}_overshoot_pct", 100 * shape["overshoot"])
                spice.emit(f"{column}_step{index}_crossings", shape["crossings"])
            else:
                print(f"note: {column} step {index} is under {100 * SMALLEST_STEP:g} % of its largest, not judged")
        spice.emit(f"{column}_overshoot_pct", 100 * max(shape["overshoot"] for shape in judged.values()))
        spice.emit(f"{column}_crossings", max(shape["crossings"] for shape in judged.values()))


if __name__ == "__main__":
    spice.main("loop_steps", main, errors=(settle.SettlingError,))
