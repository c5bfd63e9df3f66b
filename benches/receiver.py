import math
import os
from typing import NamedTuple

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
# Polarity levels read at each end of the code range in the two-point trim.
# Two levels (one flip) remove no drift, which is under 1 % of the large
# responses there once the levels settle.
TRIM_LEVELS = 2
# Transient accuracy of every receiver bench. Gear integration at reltol 1e-3
# with a 100 ps step limit came within 1.4 mV of a reltol 1e-4 run on every
# test level at tt, where trapezoidal integration at reltol 2e-3 was 21 mV
# off (design notes, Benches). Corner parameters reltol and trap set the
# reference run of the convergence record. The KLU solver took 15 % less
# time than the default one on the trim schedule at tt and moved no level by
# more than 1.3 mV, inside the setting's own accuracy (design notes, Benches).
RELTOL = float(os.environ.get("SIGNOFF_RELTOL", "1e-3"))
METHOD = "trap" if os.environ.get("SIGNOFF_TRAP") else "gear"
STEP_LIMIT = 100e-12
# the RF core alone with the LO low and the injector off, its baseband nodes
# held on 1 Mohm to the bench's buffered VCM (vt)
CORE_OFF = (["vlo0 lo0 0 0", "vlo90 lo90 0 0", "vlo180 lo180 0 0", "vlo270 lo270 0 0",
             "vtest_en test_en 0 0", "vtest_pol test_pol 0 0"]
            + [f"r{node} {node} vt 1meg noisy=0" for node in "xip xin xqp xqn gip gin aip ain aqp aqn".split()])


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


def supply():
    return "vsupply vdd 0 {vdd}\niref vdd ibias 20u"


def transient(stop, step=STEP_LIMIT, trtol=None):
    """The control lines of a receiver transient: its accuracy and the run."""
    options = f"option reltol={RELTOL:g} method={METHOD} klu"
    if trtol is not None and METHOD == "gear":
        options += f" trtol={trtol:g}"
    # a little past the last window, which must not be cut by rounding
    return f"{options}\ntran {step / 10:.3e} {stop + 1e-9:.9e} 0 {step:.3e}"


# TEST-RESPONSE SCHEDULES
class Slot(NamedTuple):
    """One level of a test-response transient."""
    code: int
    polarity: int
    aux_en: int = 1
    ideal: int = 0    # polarity of the ideal series source, where the deck has one


def slot_windows(slots):
    return [(index * LEVEL, (index + 1) * LEVEL) for index in range(len(slots))]


def steps(levels):
    """Breakpoints of a signal that holds one value a slot, with EDGE transitions."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = index * LEVEL
            points += [(at, levels[index - 1]), (at + EDGE, levels[index])]
    return points


def logic_wave(name, levels):
    vdd = spice.corner_vdd()
    text = " ".join(f"{time:.6e} {vdd * level:.4f}" for time, level in steps(levels))
    return f"v{name} {name} 0 pwl({text})"


def schedule_controls(slots):
    for slot in slots:
        bits(slot.code)
        if {slot.polarity, slot.aux_en, slot.ideal} - {0, 1}:
            raise ValueError(f"{slot} holds a level that is not 0 or 1")
    lines = [logic_wave(f"code{index}", [(slot.code >> index) & 1 for slot in slots])
             for index in range(5, -1, -1)]
    lines.append(logic_wave("aux_en", [slot.aux_en for slot in slots]))
    lines.append(logic_wave("test_pol", [slot.polarity for slot in slots]))
    return "\n".join(lines)


def test_transient(name, slots, phase=0, replace=None, trtol=None, probes=None):
    """One transient through a schedule of slots, with the test current on.
    Returns the columns time and out_i, and one column a probe, where probes
    names differential pairs of nodes: {column: (positive, negative)}."""
    probes = probes or {}
    nodes = [node for pair in probes.values() for node in pair]
    fixed = [line for line in static_controls(0, phase, 1, 1).splitlines()
             if not line.startswith(("vcode", "vaux_en"))]
    body = "\n".join([
        supply(),
        ".include " + str(spice.ROOT / "benches" / "frame.inc"),
        *fixed,
        schedule_controls(slots),
        "vant ant_s 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        " ".join(["save v(out_ip) v(out_in)", *(f"v({node})" for node in nodes)]),
        transient(len(slots) * LEVEL, trtol=trtol),
        "let out_i = v(out_ip) - v(out_in)",
        *(f"let {column} = v({positive}) - v({negative})" for column, (positive, negative) in probes.items()),
        " ".join([f"wrdata {name}.txt out_i", *probes]),
        ".endc",
    ])
    spice.run(name, spice.deck(f"{name} test response", body, replace=replace))
    return spice.read_columns(spice.environment()[2] / f"{name}.txt", ["out_i", *probes])


def response(columns, slots, indices, field="polarity"):
    """Test response over some slots. Two give a plain difference, three or
    more also remove a linear drift."""
    windows = slot_windows(slots)
    levels = [(*windows[index], getattr(slots[index], field)) for index in indices]
    if len(levels) == 2:
        return measure.level_difference(columns["time"], columns["out_i"], levels, LEVEL_SETTLE)
    return measure.polarity_response(columns["time"], columns["out_i"], levels, LEVEL_SETTLE)


def two_point_trim(phase=0):
    """Two-point transistor trim: test response at codes 0 and 63, interpolated."""
    slots = [Slot(code, index % 2) for code in (0, TOP_CODE) for index in range(TRIM_LEVELS)]
    columns = test_transient("trim", slots, phase)
    low = response(columns, slots, range(TRIM_LEVELS))
    high = response(columns, slots, range(TRIM_LEVELS, 2 * TRIM_LEVELS))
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


# RESIDUAL SCHEDULES
# (polarity, aux_en) a slot. The disabled state gives the large response of
# the main path alone and takes two levels. The state at the code lies near
# the null, so its three levels remove a linear drift.
RESIDUAL_SLOTS = ((0, 0), (1, 0), (0, 1), (1, 1), (0, 1))

# (polarity, aux_en, ideal) a slot. In the disabled state the injector flips
# and then the ideal source. At the code the injector toggles while the ideal
# source holds, then the ideal source toggles while the injector holds. The
# code state comes in at the polarity of the level before it, as a code step
# does in the calibration.
IDEAL_RESIDUAL_SLOTS = ((0, 0, 0), (1, 0, 0), (0, 0, 1),
                        (0, 1, 1), (1, 1, 1), (0, 1, 1), (0, 1, 0), (0, 1, 1))


def residual(code, phase=0, name="residual"):
    """Test response with the auxiliary path disabled, then at a code."""
    slots = [Slot(code, polarity, aux_en) for polarity, aux_en in RESIDUAL_SLOTS]
    columns = test_transient(name, slots, phase)
    disabled = response(columns, slots, (0, 1))
    at_code = response(columns, slots, (2, 3, 4))
    return at_code, disabled, measure.residual_db(at_code, disabled)


def residuals_with_ideal(code, phase=0, name="residual"):
    """The injector's residual and that of an ideal series test source, from
    one transient. Returns two (at code, disabled, residual dB) triples."""
    slots = [Slot(code, polarity, aux_en, ideal)
             for polarity, aux_en, ideal in IDEAL_RESIDUAL_SLOTS]
    copy = with_ideal_test_source(name, slots)
    columns = test_transient(name, slots, phase, replace={"ftnc_rx": copy})
    disabled = response(columns, slots, (0, 1))
    at_code = response(columns, slots, (3, 4, 5))
    ideal_disabled = response(columns, slots, (0, 2), field="ideal")
    ideal_at_code = response(columns, slots, (5, 6, 7), field="ideal")
    return ((at_code, disabled, measure.residual_db(at_code, disabled)),
            (ideal_at_code, ideal_disabled, measure.residual_db(ideal_at_code, ideal_disabled)))


def emit_residual(at_code, disabled, residual_db, prefix=""):
    """Print a residual and the two responses that make it."""
    spice.emit(f"{prefix}response_code_mv", 1e3 * at_code)
    spice.emit(f"{prefix}response_disabled_mv", 1e3 * disabled)
    spice.emit(f"{prefix}residual_db", residual_db)


def dbm_to_peak(dbm, resistance=50.0):
    """Peak EMF of a matched source that delivers this power."""
    return 2 * math.sqrt(2 * resistance * 10 ** (dbm / 10) * 1e-3)


# about the injector's own current, so both residuals see like responses
IDEAL_TEST_CURRENT = 250e-6


def with_ideal_test_source(name, slots):
    """A copy of the receiver with an ideal floating test current across each
    main I input resistor, following the slots' ideal polarity.

    This is the voltage It x Rt in series with the main path that the noise
    of Rt sees, so the residual it leaves is the true distance from the noise
    null, whatever the injector's own source-sink mismatch.
    """
    wave = "pwl(" + " ".join(f"{time:.6e} {IDEAL_TEST_CURRENT * (2 * level - 1):.4e}"
                             for time, level in steps([slot.ideal for slot in slots])) + ")"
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
