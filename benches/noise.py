import cmath
import math
import os
import re

import measure
import receiver
import spice

IF = 1e6
RF = receiver.LO_FREQUENCY + IF
SOURCE_RESISTANCE = 50.0
PHASES = 4
# bias cell ports, and the 20 uA reference. VCM is a high-impedance node, so
# the bench's own terminations return to a buffered copy of it (vt).
BIAS = ("iref vdd ibias 20u\nxbias ibias vcm ib_gm ib_inj ib_mi ib_mq ib_ai ib_aq ib_si ib_sq vdd 0 bias\n"
        "ebuffer vt 0 vcm 0 1")
NOISE_PRINT = ["print all"]
# static phase code in operation
PHASE = 0


def common(body):
    return "\n".join(["vsupply vdd 0 {vdd}", BIAS, body])


def transconductor():
    """Short-circuit transconductance at RF, its phase from an ideal inverter's,
    its input-referred noise and its output resistance.

    The transconductor is read inside the RF core, as drawn, with gm_out
    brought out and every switch off. The output sits on 225 ohm to VCM for
    the bias loop, as the auxiliary TIAs hold it in the receiver, and on 1 uF
    that shorts it at RF. The 225 ohm is noiseless, so the noise is the
    transconductor's own.
    """
    core = spice.cell_copy("rf_core", "rf_core_gm", ports=("gm_out",))
    body = common("\n".join([
        f".include {core}",
        "vrf drive 0 dc 0 ac 1",
        "cdrive drive rf 1u",
        "rdrive rf vt 1meg noisy=0",
        *receiver.CORE_OFF,
        "xcore rf lo0 lo90 lo180 lo270 xip xin xqp xqn gip gin aip ain aqp aqn",
        "+ test_en test_pol vcm ib_gm ib_inj vdd 0 gm_out rf_core_gm",
        "rload gm_out vt 225 noisy=0",
        "rsense gm_out sense 1 noisy=0",
        "cshort sense 0 1u",
        "iout 0 gm_out dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "op",
        f"ac lin 1 {RF:.6e} {RF:.6e}",
        "let gm_c = (v(sense) - v(gm_out)) / v(rf)",
        "let gm_s = abs(gm_c)",
        "let gm_phase = 180 / pi * cph(gm_c)",
        "print gm_s gm_phase",
        f"noise v(gm_out, sense) vrf lin 1 {RF:.6e} {RF:.6e}",
        "setplot noise1",
        "let gm_noise = inoise_spectrum",
        "print gm_noise",
        "alter vrf ac = 0",
        "alter iout ac = 1",
        "alter rsense = 1e12",
        f"ac lin 1 {RF:.6e} {RF:.6e}",
        "let gm_r_out = 1 / real(1 / v(gm_out) - 1 / 225)",
        "print gm_r_out",
        ".endc",
    ]))
    values = spice.run("noise_gm", spice.deck("transconductor at RF", body, levels=()),
                       expect=["gm_s", "gm_phase", "gm_noise", "gm_r_out"])
    return values["gm_s"], values["gm_phase"], values["gm_noise"], values["gm_r_out"]


def switches():
    """Main and auxiliary switch resistance with lo0 high, channel at VCM."""
    body = common("\n".join([
        "vrf rf vt 0",
        "vlo0 lo0 0 {vdd}",
        "vlo90 lo90 0 0",
        "vlo180 lo180 0 0",
        "vlo270 lo270 0 0",
        "vtest_en test_en 0 0",
        "vtest_pol test_pol 0 0",
        "xcore rf lo0 lo90 lo180 lo270 xip xin xqp xqn gip gin aip ain aqp aqn",
        "+ test_en test_pol vcm ib_gm ib_inj vdd 0 rf_core",
        "rgip gip vt 30",
        "rgin gin vt 30",
        "rload_aip aip vt 1meg noisy=0",
        "imain 0 xip dc 0 ac 1",
        "iaux 0 aip dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "op",
        f"ac lin 1 {IF:.6e} {IF:.6e}",
        "let rsw_main = abs(v(xip) - v(rf))",
        "print rsw_main",
        "alter imain ac = 0",
        "alter iaux ac = 1",
        f"ac lin 1 {IF:.6e} {IF:.6e}",
        "let rsw_aux = abs(v(aip) - v(xcore.gm_out))",
        "print rsw_aux",
        ".endc",
    ]))
    values = spice.run("noise_switch", spice.deck("switch resistance", body, levels=()),
                       expect=["rsw_main", "rsw_aux"])
    return values["rsw_main"], values["rsw_aux"]


def with_ota_sources(name):
    """A copy of the main TIA with a zero source in series with each OTA input,
    so the bench can drive the OTA's input noise voltage from outside."""
    text = (spice.ROOT / "netlist" / "tia_main.spice").read_text()
    lines = text.splitlines()
    hits = [k for k, line in enumerate(lines) if line.split()[:1] == ["xota"]]
    if len(hits) != 1:
        raise spice.SimulationError("tia_main has no single xota line")
    words = lines[hits[0]].split()
    positive, negative = words[1:3]
    lines[hits[0]] = "\n".join([f"vota_p {positive} ota_p dc 0 ac 0", f"vota_n {negative} ota_n dc 0 ac 0",
                                " ".join(["xota", "ota_p", "ota_n"] + words[3:])])
    path = spice.environment()[2] / f"{name}_tia_main.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# AC figures of the I channel at the IF, each a differential output and the
# differential current that the main path's termination carries into x
AC_RUNS = {
    "norton": ("imain_p", "imain_n"),
    "series": ("vser_p", "vser_n"),
    "ota": ("@v.xtia_m.vota_p[acmag]", "@v.xtia_m.vota_n[acmag]"),
    "rf": ("irf_p", "irf_n"),
}
# the resistors between g and the OTA are in series with its input, like its noise
MAIN_TIA_PARTS = {"xrtp": "rt", "xrtn": "rt", "xrfp": "rf", "xrfn": "rf", "xota": "ota",
                  "xrip": "ota_input", "xrin": "ota_input"}


def alter(source, value):
    if source.startswith("@"):
        return f"alter {source} = {value}"
    return f"alter {source} ac = {value}"


def baseband(code, rsw_main, rsw_aux, gm_resistance, phase):
    """Transimpedances, series shares and output noise of the I channel's
    baseband at 1 MHz.

    Each mixer is replaced by the impedance its baseband node sees, PHASES
    times the resistance on the RF side, noiseless because the switch and
    antenna noise are added through the folding expression instead.
    """
    controls = receiver.static_controls(code, phase)
    lines = [
        controls,
        ".param rterm_main=1e9",
        f".param rterm_aux={PHASES * (rsw_aux + gm_resistance):.6e}",
        "xtia_m xip xin gip gin moip moin vcm ib_mi vdd 0 tia_main",
        "xtia_ai aip ain aoip aoin vcm ib_ai vdd 0 tia_aux",
        "xtia_aq aqp aqn aoqp aoqn vcm ib_aq vdd 0 tia_aux",
        "xsum moip moin aoip aoin aoqp aoqn out_ip out_in",
        "+ code5 code4 code3 code2 code1 code0 phase1 phase0 aux_en vcm ib_si vdd 0 summer",
        "rterm_xip vt tip {rterm_main} noisy=0",
        "rterm_xin vt tin {rterm_main} noisy=0",
        "vser_p tip xip dc 0 ac 0",
        "vser_n tin xin dc 0 ac 0",
        "rterm_aip aip vt {rterm_aux} noisy=0",
        "rterm_ain ain vt {rterm_aux} noisy=0",
        "rterm_aqp aqp vt {rterm_aux} noisy=0",
        "rterm_aqn aqn vt {rterm_aux} noisy=0",
        "cout_ip out_ip 0 1.5p",
        "cout_in out_in 0 1.5p",
        "imain_p 0 xip dc 0 ac 0",
        "imain_n xin 0 dc 0 ac 0",
        "irf_p moip gin dc 0 ac 0",
        "irf_n moin gip dc 0 ac 0",
        "iaux_p 0 aip dc 0 ac 0",
        "iaux_n ain 0 dc 0 ac 0",
        "iauxq_p 0 aqp dc 0 ac 0",
        "iauxq_n aqn 0 dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "op",
        alter("imain_p", 0.5), alter("imain_n", 0.5),
        f"ac lin 1 {IF:.6e} {IF:.6e}",
        "let rt = real((v(xip) - v(gip)) / (0.5 - v(xip) / 1e9))",
        f"let rterm = {PHASES} * ({rsw_main:.6e} + {SOURCE_RESISTANCE}) + {PHASES - 1} * rt",
        "print rt rterm",
        "alterparam rterm_main = $&rterm",
        "reset",
        "op",
    ]
    # the main path's figures, each source alone
    for run, (positive, negative) in AC_RUNS.items():
        lines += [alter(positive, 0.5), alter(negative, -0.5 if run != "norton" else 0.5)]
        lines += [
            f"ac lin 1 {IF:.6e} {IF:.6e}",
            f"let out_{run} = v(out_ip) - v(out_in)",
            f"let term_{run} = (i(vser_p) - i(vser_n)) / 2",
            f"let out_{run}_real = real(out_{run})",
            f"let out_{run}_imag = imag(out_{run})",
            f"let term_{run}_real = real(term_{run})",
            f"let term_{run}_imag = imag(term_{run})",
            f"print out_{run}_real out_{run}_imag term_{run}_real term_{run}_imag",
        ]
        lines += [alter(positive, 0), alter(negative, 0)]
    # the auxiliary I and Q paths into the I output at every phase code
    for code_phase in range(4):
        lines += [f"alter vphase1 dc = {spice.corner_vdd() * (code_phase >> 1)}",
                  f"alter vphase0 dc = {spice.corner_vdd() * (code_phase & 1)}"]
        for name, (positive, negative) in (("za", ("iaux_p", "iaux_n")), ("zq", ("iauxq_p", "iauxq_n"))):
            lines += [alter(positive, 0.5), alter(negative, 0.5),
                      f"ac lin 1 {IF:.6e} {IF:.6e}",
                      f"let {name}{code_phase} = v(out_ip) - v(out_in)",
                      f"let {name}{code_phase}_real = real({name}{code_phase})",
                      f"let {name}{code_phase}_imag = imag({name}{code_phase})",
                      f"print {name}{code_phase}_real {name}{code_phase}_imag",
                      alter(positive, 0), alter(negative, 0)]
    lines += [f"alter vphase1 dc = {spice.corner_vdd() * (phase >> 1)}",
              f"alter vphase0 dc = {spice.corner_vdd() * (phase & 1)}"]
    lines += [
        "echo NOISE ENABLED",
        f"noise v(out_ip, out_in) imain_p lin 1 {IF:.6e} {IF:.6e} 1",
        *NOISE_PRINT,
        "echo NOISE DISABLED",
        "alter vaux_en dc = 0",
        f"noise v(out_ip, out_in) imain_p lin 1 {IF:.6e} {IF:.6e} 1",
        *NOISE_PRINT,
        "echo NOISE END",
        ".endc",
    ]
    copy = with_ota_sources("noise_baseband")
    text = spice.deck("baseband noise of the I channel", common("\n".join(lines)),
                      levels=("tia_main", "tia_aux", "summer"), replace={"tia_main": copy})
    names = ["rt", "rterm"] + [f"{name}{k}_{part}" for name in ("za", "zq") for k in range(4)
                               for part in ("real", "imag")]
    for run in AC_RUNS:
        names += [f"{kind}_{run}_{part}" for kind in ("out", "term") for part in ("real", "imag")]
    values = spice.run("noise_baseband", text, expect=names)
    log = (spice.environment()[2] / "noise_baseband.log").read_text()
    try:
        enabled = log.split("NOISE ENABLED", 1)[1].split("NOISE DISABLED", 1)[0]
        disabled = log.split("NOISE DISABLED", 1)[1].split("NOISE END", 1)[0]
    except IndexError as error:
        raise spice.SimulationError("noise prints are missing from the log") from error
    split = ("xtia_m",)
    return (values, measure.noise_groups(enabled, split=split)[0],
            measure.noise_groups(disabled, split=split)[0])


# TRANSISTOR CANCELLATION
# Two series sources in the main I path, read at the summer's output on
# transistors: an ideal floating current across each Rt at the IF (a
# baseband series source, the kind the test current and the main TIA's
# sources are) and a voltage between the RF node and the main quad at
# LO + 2 IF (an RF series source, the switch noise's kind). Each state
# settles for 0.3 us, past the 277 ns in which every test level settles to
# 1 % at every corner (settling bench), and is then read over one IF cycle,
# which holds two cycles of the other tone.
CANCELLATION_SETTLE = 0.3e-6
CANCELLATION_WINDOW = 1e-6
BASEBAND_TEST_CURRENT = 250e-6
BASEBAND_TEST_FREQUENCY = IF
RF_TEST_VOLTAGE = 1e-3
RF_TEST_OFFSET = 2 * IF


def with_series_sources(name):
    """Copies of the RF core and the receiver with the two series sources. The
    RF source sits between the RF node and every main switch, which are the
    core's devices that join rf to a main baseband node."""
    rf = receiver.LO_FREQUENCY + RF_TEST_OFFSET
    baseband = {"xip", "xqp", "xin", "xqn"}

    def split_rf(body):
        moved = 0
        out = [f"vseries_rf rf rf_main sin(0 {RF_TEST_VOLTAGE:g} {rf:.8e})"]
        for line in body:
            words = line.split()
            if words and words[0][0].lower() == "x" and "rf" in words[1:5] and baseband & set(words[1:5]):
                words = [word if k == 0 or k > 4 or word != "rf" else "rf_main" for k, word in enumerate(words)]
                moved += 1
            out.append(" ".join(words))
        if moved < 4:
            raise spice.SimulationError(f"rf_core: {moved} main switches on rf")
        return out

    core = spice.cell_copy("rf_core", f"{name}_rf_core", edit=split_rf)
    top = (spice.ROOT / "netlist" / "ftnc_rx.spice").read_text()
    marker = ".ends ftnc_rx"
    if top.count(marker) != 1 or len(re.findall(r"\srf_core\s*$", top, re.M)) != 1:
        raise spice.SimulationError("ftnc_rx level has no single .ends ftnc_rx or rf_core instance")
    wave = f"sin(0 {BASEBAND_TEST_CURRENT:g} {BASEBAND_TEST_FREQUENCY:.6e})"
    top = top.replace(marker, f"iseries_p xip gip {wave}\niseries_n gin xin {wave}\n{marker}")
    top = re.sub(r"(\s)rf_core(\s*)$", rf"\1{name}_rf_core\2", top, flags=re.M)
    path = spice.environment()[2] / f"{name}_ftnc_rx.spice"
    path.write_text(top)
    return {"ftnc_rx": path}, core


def stepped_pin(name, values, length):
    """A logic pin that takes one value a state, with the frame's edges."""
    vdd = spice.corner_vdd()
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points += [(index * length, values[index - 1]),
                       (index * length + receiver.EDGE, values[index])]
    return f"v{name} {name} 0 pwl(" + " ".join(f"{time:.6e} {vdd * value:g}" for time, value in points) + ")"


def measured_cancellation(code, phases, name="cancellation"):
    """Cancellation of each series source at the code, for each phase code.
    Returns {phase: (baseband, rf)} as complex ratios to the auxiliary path
    disabled, and the disabled state's (baseband, rf) magnitudes."""
    length = CANCELLATION_SETTLE + CANCELLATION_WINDOW
    states = [None] + list(phases)
    fixed = [line for line in receiver.static_controls(code, 0, 1, 0).splitlines()
             if not line.startswith(("vphase", "vaux_en"))]
    pins = [stepped_pin("aux_en", [0 if state is None else 1 for state in states], length)]
    for bit, pin in ((1, "phase1"), (0, "phase0")):
        pins.append(stepped_pin(pin, [0 if state is None else (state >> bit) & 1 for state in states], length))
    body = "\n".join([
        receiver.supply(),
        ".include " + str(spice.ROOT / "benches" / "frame.inc"),
        *fixed, *pins,
        "vtest_pol test_pol 0 0",
        "vant ant_s 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "save v(out_ip) v(out_in)",
        receiver.transient(len(states) * length),
        "let out_i = v(out_ip) - v(out_in)",
        f"wrdata {name}.txt out_i",
        ".endc",
    ])
    replace, core = with_series_sources(name)
    spice.run(name, spice.deck(f"{name} of series sources", body, replace=replace, extra=(core,)))
    columns = spice.read_columns(spice.environment()[2] / f"{name}.txt", ["out_i"])
    readings = []
    for index in range(len(states)):
        start = index * length + CANCELLATION_SETTLE
        readings.append([measure.harmonic(columns["time"], columns["out_i"], frequency,
                                          start, start + CANCELLATION_WINDOW)
                         for frequency in (BASEBAND_TEST_FREQUENCY, RF_TEST_OFFSET)])
    (baseband_off, rf_off), results = readings[0], {}
    for state, (baseband, rf) in zip(states[1:], readings[1:]):
        results[state] = (complex(baseband / baseband_off), complex(rf / rf_off))
    return results, (abs(baseband_off), abs(rf_off))


def complex_value(values, name):
    return complex(values[f"{name}_real"], values[f"{name}_imag"])


def main_sources(groups, shares):
    """The main TIA's output noise by part, each with its series share, and
    the other groups, which do not cancel."""
    parts, others = {}, {}
    for group, density in groups.items():
        if not group.startswith("xtia_m."):
            others[group] = density
            continue
        part = MAIN_TIA_PARTS.get(group.split(".", 1)[1], "other")
        parts[part] = parts.get(part, 0.0) + density ** 2
    # a part with no series figure of its own (a damping resistor, say) is
    # counted whole, as if none of it reached the RF node
    return ({part: (math.sqrt(power), shares.get(part, 0.0)) for part, power in parts.items()},
            others)


def rotated(values, code_phase, rotation):
    """The auxiliary transimpedances into the I output at one phase code, for
    the I channel's own main-path noise and for the Q channel's, with the
    auxiliary path turned by `rotation` at RF. The quads sample the RF node
    at lo0 for I and lo90 for Q, so a turn of theta gives the auxiliary I and
    Q (cos theta, -sin theta) of an I-channel source and (sin theta, cos theta)
    of a Q-channel source."""
    aux_i = complex_value(values, f"za{code_phase}")
    aux_q = complex_value(values, f"zq{code_phase}")
    cos, sin = math.cos(rotation), math.sin(rotation)
    return aux_i * cos - aux_q * sin, aux_i * sin + aux_q * cos


def main():
    phase = PHASE
    code = receiver.trimmed_code(phase)

    gm, gm_phase, gm_noise, gm_resistance = transconductor()
    rsw_main, rsw_aux = switches()
    spice.emit("gm_ms", 1e3 * gm)
    spice.emit("gm_phase_deg", gm_phase, 4)
    spice.emit("gm_input_noise_nv", 1e9 * gm_noise)
    spice.emit("rsw_main_ohm", rsw_main)
    spice.emit("rsw_aux_ohm", rsw_aux)
    spice.emit("gm_output_resistance_ohm", gm_resistance)

    values, enabled, disabled = baseband(code, rsw_main, rsw_aux, gm_resistance, phase)
    rt = values["rt"]
    spice.emit("rt_ohm", rt)
    main_transimpedance = complex_value(values, "out_norton")
    series = (complex_value(values, "out_series"), complex_value(values, "term_series"))
    shares = {"rt": 1.0}
    for part in ("ota", "rf"):
        shares[part] = measure.series_share(complex_value(values, f"out_{part}"),
                                            complex_value(values, f"term_{part}"), *series)
        spice.emit(f"series_share_main_{part}", abs(shares[part]), 4)
    shares["ota_input"] = shares["ota"]

    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    # current division between the transconductor's output resistance and the switch
    delivered = gm * gm_resistance / (gm_resistance + rsw_aux)
    rotation = math.radians(gm_phase)
    settings = dict(temperature=temperature, source_resistance=SOURCE_RESISTANCE,
                    main_resistance=rsw_main + rt, switch_resistance=rsw_main,
                    main_transimpedance=main_transimpedance, aux_transconductance=delivered,
                    gm_input_noise=gm_noise)
    main_parts, others = main_sources(enabled, shares)

    # every phase code at the trimmed weight, with the cancellation of each
    # kind of series source measured on transistors
    measured, disabled_figures = measured_cancellation(code, range(4))
    spice.emit("series_baseband_disabled_mv", 1e3 * disabled_figures[0])
    spice.emit("series_rf_disabled_mv", 1e3 * disabled_figures[1])
    factors = {}
    for code_phase in range(4):
        own, cross = rotated(values, code_phase, rotation)
        at_baseband, at_rf = measured[code_phase]
        model = measure.noise_factor(aux_transimpedance=own, cross_transimpedance=cross,
                                     main_baseband=main_parts, uncancelled=others, **settings)
        factors[code_phase] = measure.noise_factor(
            aux_transimpedance=own, cross_transimpedance=cross, main_baseband=main_parts,
            uncancelled=others, baseband_cancellation=at_baseband, switch_cancellation=at_rf,
            **settings)
        spice.emit(f"cancellation_phase{code_phase}_db", 20 * math.log10(max(abs(at_baseband), 1e-6)), 4)
        spice.emit(f"cancellation_phase{code_phase}_deg", math.degrees(cmath.phase(1 - at_baseband)), 4)
        spice.emit(f"cancellation_rf_phase{code_phase}_db", 20 * math.log10(max(abs(at_rf), 1e-6)), 4)
        spice.emit(f"cancellation_rf_phase{code_phase}_deg", math.degrees(cmath.phase(1 - at_rf)), 4)
        spice.emit(f"model_cancellation_phase{code_phase}_db", 20 * math.log10(max(model[2], 1e-6)), 4)
        spice.emit(f"nf_phase{code_phase}_db", 10 * math.log10(factors[code_phase][0]), 4)

    factor, gain, cancellation, contributions = factors[phase]
    main_parts, others = main_sources(disabled, shares)
    others = {group: density for group, density in others.items()
              if group not in ("xtia_ai", "xtia_aq")}
    mixer_first, _, _, _ = measure.noise_factor(
        aux_transimpedance=0.0, main_baseband=main_parts, uncancelled=others, **settings)
    print("note: noise figure is an estimate from .noise of the baseband and the switch "
          "resistance through the four-phase noise-folding expression")
    # the gain from the source EMF, and from the pin as the gain bench takes it
    spice.emit("estimated_gain_db", 20 * math.log10(gain))
    spice.emit("estimated_pin_gain_db", 20 * math.log10(gain * (rsw_main + rt + SOURCE_RESISTANCE)
                                                      / (rsw_main + rt)))
    spice.emit("cancellation_db", 20 * math.log10(max(cancellation, 1e-6)))
    for name, share in contributions.items():
        spice.emit(f"share_{name.replace('.', '_')}", share)
    for group, density in sorted(enabled.items()):
        spice.emit(f"output_noise_{group.replace('.', '_')}_nv", 1e9 * density)
    spice.emit("nf_mixer_first_db", 10 * math.log10(mixer_first))
    spice.emit("nf_db", 10 * math.log10(factor))


if __name__ == "__main__":
    spice.main("noise", main)
