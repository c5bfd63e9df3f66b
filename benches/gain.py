import math

import measure
import receiver
import spice

IF = 2e6
RF = receiver.LO_FREQUENCY + IF
LEVEL_DBM = -50
SETTLE = 0.4e-6
WINDOW = 1e-6


def tone_gain(code, name="gain", blocker=None, phase=0, settle=SETTLE, window=WINDOW,
              step=receiver.STEP_LIMIT):
    """Gain from the RF pin to the differential I output at a 2 MHz IF,
    read over one window after the tones start."""
    amplitude = receiver.dbm_to_peak(LEVEL_DBM)
    sources = [f"vant ant_s ant_b sin(0 {amplitude:.6e} {RF:.8e})"]
    if blocker is None:
        sources.append("vblocker ant_b 0 0")
    else:
        dbm, frequency = blocker
        sources.append(f"vblocker ant_b 0 sin(0 {receiver.dbm_to_peak(dbm):.6e} {frequency:.8e})")
    body = "\n".join([
        receiver.supply(),
        ".include " + str(spice.ROOT / "benches" / "frame.inc"),
        receiver.static_controls(code, phase),
        "vtest_pol test_pol 0 0",
        *sources,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save v(rf) v(out_ip) v(out_in) v(xrx.xcore.gm_out)",
        receiver.transient(settle + window, step),
        "let out_i = v(out_ip) - v(out_in)",
        "let pin = v(rf)",
        "let gm_out = v(xrx.xcore.gm_out)",
        f"wrdata {name}.txt out_i pin gm_out",
        ".endc",
    ])
    spice.run(name, spice.deck(f"{name} conversion gain", body))
    columns = spice.read_columns(spice.environment()[2] / f"{name}.txt", ["out_i", "pin", "gm_out"])
    time = columns["time"]
    output = measure.phasor(time, columns["out_i"], IF, settle, settle + window)
    pin = measure.phasor(time, columns["pin"], RF, settle, settle + window)
    return 20 * math.log10(abs(output) / abs(pin)), columns


def main():
    code = receiver.trimmed_code()
    gain_db, _ = tone_gain(code)
    spice.emit("gain_db", gain_db)


if __name__ == "__main__":
    spice.main("gain", main)
