import shutil

import receiver
import spice

# reset, then start a few clock cycles after the LO; the controller's own
# warm-up covers the settling of the RF node
RESET_RELEASE = 20e-9
START = 60e-9
# done rises at about 8.95 us (selfcal bench at tt)
STOP = 9.1e-6


def controller_fragment():
    """The controller fragment, pointed at a copy of the built controller in
    the run folder. ngspice lower-cases the path in the d_cosim line, so a
    short relative name keeps a project path with capitals working."""
    built = spice.ROOT / "build" / "rtl" / "ftnc_cal.vvp"
    if not built.is_file():
        raise spice.SimulationError(f"missing {built}: run make controller")
    workdir = spice.environment()[2]
    shutil.copyfile(built, workdir / "ftnc_cal.vvp")
    text = (spice.ROOT / "benches" / "controller.inc").read_text()
    text = text.replace("$ROOT/build/rtl/ftnc_cal.vvp", "ftnc_cal.vvp")
    if "$ROOT" in text:
        raise spice.SimulationError("controller.inc names another file under $ROOT")
    return text


def calibrate(phase=0):
    vdd = spice.corner_vdd()
    # A smooth clock with about 50 ps edges, low at t = 0 and rising a quarter
    # period later. A pulse source put four breakpoints in every cycle, and
    # the simulator restarted with small steps at each: 21 % more iterations
    # (design notes, Benches).
    clock = ("bclk clk_drive 0 v = {vdd}*0.5*(1-tanh(clk_sharp*cos(2*pi*tclk_inv*time)))\n"
             f".param tclk_inv={1 / receiver.CLOCK_PERIOD:.8e} clk_sharp=470\n"
             "rclk clk_drive clk {rdrive}")
    body = "\n".join([
        receiver.supply(),
        ".include " + str(spice.ROOT / "benches" / "frame.inc"),
        f"vphase1 phase1 0 {{vdd*{phase >> 1}}}",
        f"vphase0 phase0 0 {{vdd*{phase & 1}}}",
        "vaux_en aux_en 0 {vdd}",
        "vant ant_s 0 0",
        clock,
        f"vrst_n rst_n 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 1e-10:.3e} {vdd})",
        f"vstart start 0 pwl(0 0 {START:.3e} 0 {START + 1e-10:.3e} {vdd})",
        controller_fragment(),
        ".control",
        "set num_threads=1",
        # ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device,
        # which tripled the time points of the receiver; the analog part keeps
        # the accuracy of every other receiver bench (design notes, Benches)
        "set xtrtol=7",
        "save v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(done) v(test_en)",
        receiver.transient(STOP),
        "let final = length(time) - 1",
        *[f"let code{index}_v = v(code{index})[final]" for index in range(6)],
        "let done_v = v(done)[final]",
        "let test_en_v = v(test_en)[final]",
        f"meas tran done_time when v(done)={vdd / 2:.4f} rise=1",
        "print " + " ".join(f"code{index}_v" for index in range(6)) + " done_v test_en_v done_time",
        ".endc",
    ])
    names = [f"code{index}_v" for index in range(6)] + ["done_v", "test_en_v", "done_time"]
    values = spice.run("selfcal", spice.deck("selfcal calibration from reset", body), expect=names)
    if values["done_v"] < 0.8 * vdd or values["test_en_v"] > 0.2 * vdd:
        raise spice.SimulationError("the controller did not finish: done low or test current still on")
    code = 0
    for index in range(6):
        level = values[f"code{index}_v"]
        if 0.2 * vdd < level < 0.8 * vdd:
            raise spice.SimulationError(f"code{index} sits at {level:.3f} V, neither low nor high")
        code |= (level > vdd / 2) << index
    return code, values["done_time"]


def main():
    code, done_time = calibrate()
    spice.emit("code", code)
    spice.emit("done_us", done_time * 1e6)
    at_code, disabled, residual_db = receiver.residual(code, name="selfcal_residual")
    receiver.emit_residual(at_code, disabled, residual_db)


if __name__ == "__main__":
    spice.main("selfcal", main)
