import math

import numpy

BOLTZMANN = 1.380649e-23

# Fundamental share of a 25 % four-phase mixer: each branch current carries
# sin(pi/4)/pi of the RF amplitude at baseband, and I+ minus I- doubles it.
DIFFERENTIAL_SHARE = 2 * math.sin(math.pi / 4) / math.pi
# Antenna and switch noise folding from the odd harmonics of a four-phase
# mixer, 1 / (M^2 |Sw[1]|^2) with M = 4 (Murphy, section 3.5.4)
FOLDING = math.pi ** 2 / 8


class MeasurementError(ValueError):
    pass


def _checked(time, values):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise MeasurementError("time and values must be equal 1-D arrays of 3 or more points")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasurementError("time is not ascending")
    return time, values


def _window(time, values, start, stop):
    if not (stop > start):
        raise MeasurementError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start} to {stop} lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    return grid, numpy.interp(grid, time, values)


def phasor(time, values, frequency, start, stop):
    """Complex amplitude of one tone over a window (peak, cosine reference).

    A Hann window keeps a strong tone far away (the LO beside a 2 MHz IF,
    say) from leaking in. Its nulls fall on whole cycles of the window, so
    DC and tones spaced by two or more cycles drop out exactly.
    """
    time, values = _checked(time, values)
    if frequency <= 0:
        raise MeasurementError("frequency must be positive")
    grid, samples = _window(time, values, start, stop)
    taper = 0.5 - 0.5 * numpy.cos(2 * math.pi * (grid - start) / (stop - start))
    carrier = numpy.exp(-2j * math.pi * frequency * grid)
    return 2 * numpy.trapezoid(samples * taper * carrier, grid) / numpy.trapezoid(taper, grid)


def harmonic(time, values, frequency, start, stop):
    """Complex amplitude of a tone over a window that holds whole cycles of it,
    with no taper. DC and every other whole number of cycles in the window
    drop out exactly, so a window of one IF cycle can read the IF and twice
    the IF apart."""
    time, values = _checked(time, values)
    if frequency <= 0:
        raise MeasurementError("frequency must be positive")
    cycles = frequency * (stop - start)
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasurementError(f"the window holds {cycles:.4f} cycles, not a whole number")
    grid, samples = _window(time, values, start, stop)
    carrier = numpy.exp(-2j * math.pi * frequency * grid)
    return 2 * numpy.trapezoid(samples * carrier, grid) / (stop - start)


def mean(time, values, start, stop):
    time, values = _checked(time, values)
    grid, samples = _window(time, values, start, stop)
    return numpy.trapezoid(samples, grid) / (stop - start)


def reflection(v_port, i_port, reference=50.0):
    """S11 from the port voltage and the current into the port, as phasors."""
    if i_port == 0:
        raise MeasurementError("no current into the port")
    impedance = v_port / i_port
    gamma = (impedance - reference) / (impedance + reference)
    return impedance, 20 * math.log10(abs(gamma))


def polarity_response(time, values, levels, settle):
    """Level with test_pol high minus level with test_pol low.

    levels lists (start, stop, polarity) in time order. Each level is averaged
    after `settle`, and every interior level is compared with the mean of its
    two neighbours, which removes a linear drift.
    """
    time, values = _checked(time, values)
    if len(levels) < 3:
        raise MeasurementError("need at least three polarity levels")
    means = []
    for index, (start, stop, polarity) in enumerate(levels):
        if polarity not in (0, 1):
            raise MeasurementError(f"polarity {polarity} is not 0 or 1")
        if index and start < levels[index - 1][1]:
            raise MeasurementError("levels overlap or are out of order")
        means.append((mean(time, values, start + settle, stop), polarity))
    steps = []
    for before, middle, after in zip(means, means[1:], means[2:]):
        if not (before[1] == after[1] != middle[1]):
            raise MeasurementError("levels do not alternate")
        sign = 1 if middle[1] == 1 else -1
        steps.append(sign * (middle[0] - (before[0] + after[0]) / 2))
    return float(numpy.mean(steps))


def level_difference(time, values, levels, settle):
    """Level with test_pol high minus level with test_pol low, from exactly
    two adjacent levels of opposite polarity.

    It removes no drift, so it serves the large responses (the two ends of the
    code range, the auxiliary path disabled), where a drift of a millivolt is
    under 1 %; a response near its null needs polarity_response.
    """
    time, values = _checked(time, values)
    if len(levels) != 2:
        raise MeasurementError("need exactly two polarity levels")
    (start_a, stop_a, polarity_a), (start_b, stop_b, polarity_b) = levels
    if {polarity_a, polarity_b} != {0, 1}:
        raise MeasurementError("the two levels must have polarities 0 and 1")
    if start_b < stop_a:
        raise MeasurementError("levels overlap or are out of order")
    mean_a = mean(time, values, start_a + settle, stop_a)
    mean_b = mean(time, values, start_b + settle, stop_b)
    return float(mean_a - mean_b if polarity_a == 1 else mean_b - mean_a)


def two_point_code(response_low, response_high, top=63):
    """Code where a response linear in code crosses zero, from codes 0 and top.

    Returns the rounded code and whether the null lay inside the range.
    """
    for value in (response_low, response_high):
        if not math.isfinite(value):
            raise MeasurementError("response is not finite")
    if response_low == response_high:
        raise MeasurementError("equal responses at both ends give no slope")
    exact = top * response_low / (response_low - response_high)
    inside = 0 <= exact <= top
    return int(min(max(round(exact), 0), top)), inside


def response_moved(response, code, target, response_low, response_high, top=63):
    """A response read at one code, moved along the two-point trim's line to
    another code, so that two runs whose trims rounded to neighbouring codes
    can be compared at the same one."""
    for value in (response, response_low, response_high):
        if not math.isfinite(value):
            raise MeasurementError("response is not finite")
    if response_low == response_high:
        raise MeasurementError("equal responses at both ends give no slope")
    for value in (code, target):
        if value != int(value) or not 0 <= value <= top:
            raise MeasurementError(f"code {value} is not a whole code from 0 to {top}")
    return response + (target - code) * (response_high - response_low) / top


def residual_db(response_code, response_disabled):
    if response_disabled == 0 or not math.isfinite(response_disabled):
        raise MeasurementError("no test response with the auxiliary path disabled")
    if not math.isfinite(response_code):
        raise MeasurementError("test response at the code is not finite")
    ratio = abs(response_code) / abs(response_disabled)
    if ratio == 0:
        raise MeasurementError("test response at the code is exactly zero")
    return 20 * math.log10(ratio)


def worst(figures, larger_is_worse=True):
    """Name and value of the worst of several figures."""
    if not figures:
        raise MeasurementError("no figures to choose from")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    pick = max if larger_is_worse else min
    name = pick(figures, key=figures.get)
    return name, figures[name]


def series_share(output, termination_current, series_output, series_current):
    """How much of a main-path baseband source the auxiliary path can cancel.

    A baseband source reaches the RF node, and so the auxiliary path, only
    through the current it drives into the mixer. Each argument is a complex
    AC figure per unit of the source: its output and its current into the
    mixer's termination, and the same two for a voltage in series with the
    main path (which cancels in full at the null). The share is 1 for such a
    series source and 0 for a source whose current never leaves the TIA.
    """
    for value in (output, termination_current, series_output, series_current):
        if not numpy.isfinite(value):
            raise MeasurementError("transfer is not finite")
    if output == 0 or series_output == 0 or series_current == 0:
        raise MeasurementError("a source with no output or a series source with no current")
    return complex((termination_current / output) / (series_current / series_output))


def noise_factor(*, temperature, source_resistance, main_resistance, switch_resistance,
                 main_transimpedance, aux_transimpedance, aux_transconductance,
                 main_baseband, uncancelled, gm_input_noise, cross_transimpedance=0.0,
                 baseband_cancellation=None, switch_cancellation=None):
    """Estimated noise factor of the noise-cancelling receiver at one IF.

    Follows Murphy, sections 3.5.4 and 3.7, for a resistive RF node: the
    antenna and switch noise fold from the odd LO harmonics like the
    antenna's own. A main-path baseband source cancels only in the share of
    it that the mixer carries to the RF node (series_share), and the
    transconductor's input noise, the auxiliary path and the summer do not
    cancel at all.

    main_resistance is the switch plus matching resistance Rm seen from the
    RF node, switch_resistance the switch alone, whose noise folds. The
    transimpedances are complex, from a differential baseband current into
    the main or auxiliary TIA inputs to the output, with the summer and
    weight in place. aux_transconductance is the transconductor's output
    current per RF node volt as delivered into the auxiliary mixer.
    main_baseband maps a name to (output density, series share), uncancelled
    a name to an output density, both in V/sqrt(Hz); gm_input_noise is at
    the transconductor's input.

    cross_transimpedance is the auxiliary path's transimpedance into this
    output from the quadrature channel's main-path noise, which an RF phase
    shift in the auxiliary path carries over and the phase branches can
    null. The quadrature channel's main TIA is taken equal to this one's.

    baseband_cancellation and switch_cancellation, where given, are the
    complex cancellations measured on transistors for a series source at
    baseband and at RF, in place of the ratio of the transimpedances.
    """
    values = dict(temperature=temperature, source_resistance=source_resistance,
                  main_resistance=main_resistance, switch_resistance=switch_resistance,
                  aux_transconductance=aux_transconductance, gm_input_noise=gm_input_noise)
    values.update({f"main {name}": density for name, (density, _) in main_baseband.items()})
    values.update({f"uncancelled {name}": density for name, density in uncancelled.items()})
    for name, value in values.items():
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"{name} must be finite and not negative, not {value}")
    if temperature <= 0 or source_resistance <= 0 or main_resistance <= 0:
        raise MeasurementError("temperature and resistances must be positive")
    if not all(numpy.isfinite(value) for value in
               (main_transimpedance, aux_transimpedance, cross_transimpedance)):
        raise MeasurementError("transimpedance is not finite")
    if main_transimpedance == 0:
        raise MeasurementError("main transimpedance is zero")
    for name, (_, share) in main_baseband.items():
        if not numpy.isfinite(share):
            raise MeasurementError(f"series share of {name} is not finite")

    four_kt = 4 * BOLTZMANN * temperature
    loop = main_resistance + source_resistance
    share = DIFFERENTIAL_SHARE / loop

    # signal from the source EMF, and a source in series with the main path
    signal = share * (main_transimpedance - aux_transconductance * main_resistance * aux_transimpedance)
    series = share * (main_transimpedance + aux_transconductance * source_resistance * aux_transimpedance)
    if abs(signal) == 0:
        raise MeasurementError("the paths cancel the signal")
    cancelled = series / (share * main_transimpedance)
    for value in (baseband_cancellation, switch_cancellation):
        if value is not None and not numpy.isfinite(value):
            raise MeasurementError("measured cancellation is not finite")
    baseband = cancelled if baseband_cancellation is None else baseband_cancellation
    switch = cancelled if switch_cancellation is None else switch_cancellation

    reference = abs(signal) ** 2 * four_kt * source_resistance
    contributions = {
        "antenna": FOLDING * reference,
        "switch": FOLDING * abs(share * main_transimpedance * switch) ** 2 * four_kt * switch_resistance,
        "transconductor": FOLDING * (DIFFERENTIAL_SHARE * aux_transconductance
                                     * abs(aux_transimpedance) * gm_input_noise) ** 2,
    }
    for name, (density, series_part) in main_baseband.items():
        contributions[f"main_{name}"] = (density * abs(1 + series_part * (baseband - 1))) ** 2
    cross = aux_transconductance * source_resistance * cross_transimpedance / main_transimpedance
    contributions["main_quadrature"] = sum((density * abs(series_part * cross)) ** 2
                                           for density, series_part in main_baseband.values())
    for name, density in uncancelled.items():
        contributions[name] = density ** 2
    factor = sum(contributions.values()) / reference
    shares = {name: value / reference for name, value in contributions.items()}
    return factor, abs(signal), abs(baseband), shares


def noise_groups(text, tolerance=0.01, split=()):
    """Output noise density per top-level instance from ngspice's noise1 print.

    ngspice prints each device's total (onoise.m.PATH for a MOS,
    onoise_r.PATH for a resistor) and then its generators, which are left
    out. The groups must add up, in power, to onoise_spectrum. An instance
    named in split is grouped by its own instances instead (x1.xm1).
    """
    totals = {}
    spectrum = None
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2 or not parts[0].strip().startswith("onoise"):
            continue
        name = parts[0].strip()
        try:
            value = float(parts[1])
        except ValueError as error:
            raise MeasurementError(f"unreadable noise line: {line.strip()}") from error
        if name == "onoise_spectrum":
            spectrum = value
            continue
        if name.startswith("onoise.m."):
            path = name[len("onoise.m."):].split(".")
            if not path[-1].startswith("msky130"):
                continue
        elif name.startswith("onoise_r."):
            path = name[len("onoise_r."):].split(".")
            if path[-1].endswith(("_1overf", "_thermal")):
                continue
        elif name.startswith("onoise_") or name.startswith("onoise."):
            raise MeasurementError(f"noise source of an unknown kind: {name}")
        else:
            continue
        totals[tuple(path)] = value
    if spectrum is None or not totals:
        raise MeasurementError("no onoise_spectrum or no device totals in the noise print")
    groups = {}
    for path, value in totals.items():
        name = ".".join(path[:2]) if path[0] in split and len(path) > 1 else path[0]
        groups[name] = groups.get(name, 0.0) + value ** 2
    power = sum(groups.values())
    if abs(math.sqrt(power) - spectrum) > tolerance * spectrum:
        raise MeasurementError(f"device totals add to {math.sqrt(power):.4g}, not {spectrum:.4g} V/sqrt(Hz)")
    return {group: math.sqrt(value) for group, value in groups.items()}, spectrum
