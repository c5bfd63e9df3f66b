import math

import measure
import spice

LO_FREQUENCY = 433.92e6
CLOCK_PERIOD = 32 / LO_FREQUENCY
# one settle period of the calibration, 4 clock cycles
LEVEL = 4 * CLOCK_PERIOD
# each polarity level is read over its last stretch, as the comparator is
LEVEL_SETTLE = 230e-9
EDGE = 100e-12
TOP_CODE = 63
# Levels in each state of a test-response transient, each read over its last
# stretch. A state that holds the auxiliary path's response takes a high, a
# low and a high, which remove a linear drift, and comes late: that response
# still grows for about a microsecond after the LO starts. The auxiliary path
# disabled gives a large response of the main path alone, and takes a high
# and a low first. The first level of a state also
# carries the settling from the switch; reading it moved the two-point
# responses at tt by 1.2 % (design notes, Benches).
AUX_LEVELS = 3
MAIN_ONLY_LEVELS = 2
# Transient accuracy of every receiver bench. reltol = 2e-3 with a 100 ps
# step limit gave the same two-point code at tt as the defaults with 50 ps,
# in 43 % of the CPU time (design notes, Benches).
RELTOL = 2e-3
STEP_LIMIT = 100e-12


def bits(code, width=6):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> index) & 1 for index in reversed(range(width))]


def static_controls(code, phase=0, aux_en=1, test_en=0, track=0, strobe=0):
    lines = []
    for index, bit in zip(range(5, -1, -1), bits(code)):
        lines.append(f"vcode{index} code{index} 0 {{vdd*{bit}}}")
    for index, bit in zip((1, 0), bits(phase, 2)):
        lines.append(f"vphase{index} phase{index} 0 {{vdd*{bit}}}")
    for name, value in (("aux_en", aux_en), ("test_en", test_en), ("track", track), ("strobe", strobe)):
        lines.append(f"v{name} {name} 0 {{vdd*{value}}}")
    return "\n".join(lines)


def stepped(name, first, second, at):
    """A control pin that changes from one logic level to another at a time."""
    vdd = spice.corner_vdd()
    a, b = vdd * first, vdd * second
    return f"v{name} {name} 0 pwl(0 {a} {at:.6e} {a} {at + EDGE:.6e} {b})"


def stepped_code(first, second, at):
    return "\n".join(stepped(f"code{index}", a, b, at)
                     for index, a, b in zip(range(5, -1, -1), bits(first), bits(second)))


def polarity_square(count):
    """test_pol low for the first level, then alternating; and the schedule."""
    line = (f"vtest_pol test_pol 0 pulse(0 {{vdd}} {LEVEL:.6e} {EDGE:.1e} {EDGE:.1e} "
            f"{LEVEL - EDGE:.6e} {2 * LEVEL:.6e})")
    levels = [(index * LEVEL, (index + 1) * LEVEL, index % 2) for index in range(count)]
    return line, levels


def supply():
    return "vsupply vdd 0 {vdd}\niref vdd ibias 20u"


def transient(stop, step=STEP_LIMIT):
    """The control lines of a receiver transient: its accuracy and the run."""
    # a little past the last window, which must not be cut by rounding
    return f"option reltol={RELTOL:g}\ntran {step / 10:.3e} {stop + 1e-9:.9e} 0 {step:.3e}"


def state_response(time, values, levels):
    """The test response of one state from its levels."""
    if len(levels) == 2:
        return measure.level_difference(time, values, levels, LEVEL_SETTLE)
    return measure.polarity_response(time, values, levels, LEVEL_SETTLE)


def test_response_pair(name, first_controls, switch_lines, switch_at_level, count, replace=None):
    """One transient with the test current toggling, switched from one state to
    another at a level boundary. Returns the test response in each state."""
    square, levels = polarity_square(count)
    body = "\n".join([
        supply(),
        ".include " + str(spice.ROOT / "benches" / "frame.inc"),
        first_controls,
        switch_lines,
        square,
        "vant ant_s 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save v(out_ip) v(out_in)",
        transient(count * LEVEL),
        "let out_i = v(out_ip) - v(out_in)",
        f"wrdata {name}.txt out_i",
        ".endc",
    ])
    text = spice.deck(f"{name} test response", body, replace=replace)
    spice.run(name, text)
    columns = spice.read_columns(spice.environment()[2] / f"{name}.txt", ["out_i"])
    first = levels[:switch_at_level]
    second = levels[switch_at_level:]
    return (state_response(columns["time"], columns["out_i"], first),
            state_response(columns["time"], columns["out_i"], second))


def two_point_trim(phase=0):
    """Two-point transistor trim: test response at codes 0 and 63, interpolated."""
    # code 0 still weights the auxiliary path by 28/56, so both states take
    # three levels, and code 63 comes last (design notes, Benches)
    switch = AUX_LEVELS
    at = switch * LEVEL
    controls = "\n".join(line for line in static_controls(0, phase, 1, 1).splitlines()
                         if not line.startswith("vcode"))
    low, high = test_response_pair("trim", controls, stepped_code(0, TOP_CODE, at), switch,
                                   switch + AUX_LEVELS)
    code, inside = measure.two_point_code(low, high, TOP_CODE)
    return code, inside, low, high


def trimmed_code(phase=0):
    """The two-point trim, with its figures printed."""
    code, inside, low, high = two_point_trim(phase)
    spice.emit("trim_code", code)
    spice.emit("trim_response_code0_mv", 1e3 * low)
    spice.emit("trim_response_code63_mv", 1e3 * high)
    if not inside:
        print(f"note: the null lies outside the code range, code {code} is its nearer end")
    return code


def residual(code, phase=0, name="residual", test_en=1, replace=None):
    """Test response with the auxiliary path disabled, then at a code."""
    switch = MAIN_ONLY_LEVELS
    at = switch * LEVEL
    controls = "\n".join(line for line in static_controls(code, phase, 1, test_en).splitlines()
                         if not line.startswith("vaux_en"))
    disabled, at_code = test_response_pair(name, controls, stepped("aux_en", 0, 1, at), switch,
                                           switch + AUX_LEVELS, replace=replace)
    return at_code, disabled, measure.residual_db(at_code, disabled)


def emit_residual(at_code, disabled, residual_db):
    """Print a residual and the two responses that make it."""
    spice.emit("response_code_mv", 1e3 * at_code)
    spice.emit("response_disabled_mv", 1e3 * disabled)
    spice.emit("residual_db", residual_db)


def dbm_to_peak(dbm, resistance=50.0):
    """Peak EMF of a matched source that delivers this power."""
    return 2 * math.sqrt(2 * resistance * 10 ** (dbm / 10) * 1e-3)


IDEAL_TEST_CURRENT = 0.6e-3


def with_ideal_test_source(name):
    """A copy of the receiver with an ideal floating test current across each
    main I input resistor, toggling with test_pol's schedule.

    This is the voltage It x Rt in series with the main path that the noise
    of Rt sees, so the residual it leaves is the true distance from the noise
    null, whatever the injector's own source-sink mismatch.
    """
    level = LEVEL
    current = IDEAL_TEST_CURRENT
    wave = (f"pulse({-current:.4e} {current:.4e} {level:.6e} {EDGE:.1e} {EDGE:.1e} "
            f"{level - EDGE:.6e} {2 * level:.6e})")
    text = (spice.ROOT / "netlist" / "ftnc_rx.spice").read_text()
    marker = ".ends ftnc_rx"
    if text.count(marker) != 1:
        raise spice.SimulationError("ftnc_rx level has no single .ends ftnc_rx")
    sources = ("* ideal series test voltage, bench only\n"
               f"iideal_p xip gip {wave}\n"
               f"iideal_n gin xin {wave}\n")
    path = spice.environment()[2] / f"{name}_ftnc_rx.spice"
    path.write_text(text.replace(marker, sources + marker))
    return path


def ideal_residual(code, phase=0, name="ideal_residual"):
    """Residual at a code for the ideal series test voltage, the injector off."""
    copy = with_ideal_test_source(name)
    return residual(code, phase, name, test_en=0, replace={"ftnc_rx": copy})
