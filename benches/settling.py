import receiver
import settle
import spice

# (code, polarity) a slot. The first two slots carry the start of the LO and
# are not judged. Each code step comes at the polarity of the level before
# it, as in the calibration, and the two steps span the code range. Every
# state repeats, so its earlier copy is judged against a later one.
SCHEDULE = ((0, 0), (0, 1), (0, 0), (0, 1),
            (63, 1), (63, 0), (63, 1), (63, 0),
            (16, 0), (16, 1), (16, 0), (16, 1))
JUDGED_FROM = 2
# One percent of a step is under a millivolt. The benches' own setting reads
# the levels within 1.4 mV of a reltol 1e-4 run, so this bench also sets
# trtol = 1, which came within 0.5 mV at tt (design notes, Benches).
TRTOL = 1


def main():
    slots = [receiver.Slot(code, polarity) for code, polarity in SCHEDULE]
    columns = receiver.test_transient("settling", slots, trtol=TRTOL)
    windows = receiver.slot_windows(slots)
    levels = [(*window, (slot.code, slot.polarity))
              for window, slot in zip(windows[JUDGED_FROM - 1:], slots[JUDGED_FROM - 1:])]
    results = settle.levels_settling(columns["time"], columns["out_i"], levels)

    for result in results:
        slot = JUDGED_FROM - 1 + result["index"]
        code, polarity = result["state"]
        spice.emit(f"level{slot}_step_mv", 1e3 * result["step"])
        spice.emit(f"level{slot}_end_error_pct", 100 * result["end_error"])
        if result["settle"] is None:
            print(f"note: level {slot} (code {code}, polarity {polarity}) is outside "
                  f"{100 * settle.TOLERANCE:g} % of its step at its end")
        else:
            spice.emit(f"level{slot}_settle_ns", 1e9 * result["settle"])

    unsettled = sum(result["settle"] is None for result in results)
    spice.emit("unsettled_levels", unsettled)
    spice.emit("end_error_worst_pct", 100 * max(result["end_error"] for result in results))
    spice.emit("drift_worst_pct", 100 * settle.worst_drift(results))
    worst = settle.worst_settling(results)
    if worst is not None:
        spice.emit("settle_worst_ns", 1e9 * worst)


if __name__ == "__main__":
    spice.main("settling", main, errors=(settle.SettlingError,))
