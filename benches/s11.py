import os
from pathlib import Path

import measure
import spice

TONES = {"400": 400e6, "436": 435.92e6, "440": 439.92e6, "470": 470e6}
START = 0.4e-6
STOP = 1.4e-6
SOURCE_RESISTANCE = 50.0


def reflections(columns):
    time = columns["time"]
    figures = {}
    for label, frequency in TONES.items():
        port = measure.phasor(time, columns["v(ant)"], frequency, START, STOP)
        source = measure.phasor(time, columns["v(ant_s)"], frequency, START, STOP)
        current = (source - port) / SOURCE_RESISTANCE
        figures[label] = measure.reflection(port, current)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    spice.check_deck_log(folder / "run.log")
    columns = spice.read_columns(folder / "s11.txt", ["v(ant_s)", "v(ant)"])
    figures = reflections(columns)
    for label, (impedance, s11) in figures.items():
        spice.emit(f"s11_{label}_db", s11)
        spice.emit(f"zin_{label}_real_ohm", impedance.real)
        spice.emit(f"zin_{label}_imag_ohm", impedance.imag)
    _, worst = measure.worst({label: s11 for label, (_, s11) in figures.items()})
    spice.emit("s11_db", worst)
    magnitudes = {label: abs(impedance) for label, (impedance, _) in figures.items()}
    spice.emit("zin_min_ohm", measure.worst(magnitudes, larger_is_worse=False)[1])
    spice.emit("zin_max_ohm", measure.worst(magnitudes)[1])


if __name__ == "__main__":
    spice.main("s11", main)
