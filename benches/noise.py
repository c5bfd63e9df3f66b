import math
import os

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


def common(body):
    return "\n".join(["vsupply vdd 0 {vdd}", BIAS, body])


def transconductor():
    """Short-circuit transconductance at RF, its input-referred noise and its
    output resistance.

    The output sits on 225 ohm to VCM for the bias loop, as the auxiliary
    TIAs hold it in the receiver, and on 1 nF that shorts it at RF.
    """
    body = common("\n".join([
        "vrf drive 0 dc 0 ac 1",
        "cdrive drive rf 1u",
        "rdrive rf vt 1meg noisy=0",
        "xgm rf gm_out vcm ib_gm vdd 0 gm_classab",
        "rload gm_out vt 225",
        "rsense gm_out sense 1 noisy=0",
        "cshort sense 0 1u",
        "iout 0 gm_out dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "op",
        f"ac lin 1 {RF:.6e} {RF:.6e}",
        "let gm_s = abs((v(gm_out) - v(sense)) / v(rf))",
        "print gm_s",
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
                       expect=["gm_s", "gm_noise", "gm_r_out"])
    return values["gm_s"], values["gm_noise"], values["gm_r_out"]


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
        "cload_aip aip 0 100p",
        "rload_aip aip vt 1k",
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
    values = spice.run("noise_switch", spice.deck("switch resistance", body, levels=("rf_core",)),
                       expect=["rsw_main", "rsw_aux"])
    return values["rsw_main"], values["rsw_aux"]


def baseband(code, rsw_main, rsw_aux, gm_resistance):
    """Transimpedances and output noise of the I channel's baseband at 1 MHz.

    Each mixer is replaced by the impedance its baseband node sees, PHASES
    times the resistance on the RF side, noiseless because the switch and
    antenna noise are added through the folding expression instead.
    """
    controls = receiver.static_controls(code)
    body = common("\n".join([
        controls,
        ".param rterm_main=1e9",
        f".param rterm_aux={PHASES * (rsw_aux + gm_resistance):.6e}",
        "xtia_m xip xin gip gin moip moin vcm ib_mi vdd 0 tia_main",
        "xtia_ai aip ain aoip aoin vcm ib_ai vdd 0 tia_aux",
        "xtia_aq aqp aqn aoqp aoqn vcm ib_aq vdd 0 tia_aux",
        "xsum moip moin aoip aoin aoqp aoqn out_ip out_in",
        "+ code5 code4 code3 code2 code1 code0 phase1 phase0 aux_en vcm ib_si vdd 0 summer",
        "rterm_xip xip vt {rterm_main} noisy=0",
        "rterm_xin xin vt {rterm_main} noisy=0",
        "rterm_aip aip vt {rterm_aux} noisy=0",
        "rterm_ain ain vt {rterm_aux} noisy=0",
        "rterm_aqp aqp vt {rterm_aux} noisy=0",
        "rterm_aqn aqn vt {rterm_aux} noisy=0",
        "cout_ip out_ip 0 1.5p",
        "cout_in out_in 0 1.5p",
        "imain_p 0 xip dc 0 ac 0.5",
        "imain_n xin 0 dc 0 ac 0.5",
        "iaux_p 0 aip dc 0 ac 0",
        "iaux_n ain 0 dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "op",
        f"ac lin 1 {IF:.6e} {IF:.6e}",
        "let rt = real((v(xip) - v(gip)) / (0.5 - v(xip) / 1e9))",
        f"let rterm = {PHASES} * ({rsw_main:.6e} + {SOURCE_RESISTANCE}) + {PHASES - 1} * rt",
        "print rt rterm",
        "alterparam rterm_main = $&rterm",
        "reset",
        "op",
        f"ac lin 1 {IF:.6e} {IF:.6e}",
        "let zm = v(out_ip) - v(out_in)",
        "let zm_real = real(zm)",
        "let zm_imag = imag(zm)",
        "print zm_real zm_imag",
        "alter imain_p ac = 0",
        "alter imain_n ac = 0",
        "alter iaux_p ac = 0.5",
        "alter iaux_n ac = 0.5",
        f"ac lin 1 {IF:.6e} {IF:.6e}",
        "let za = v(out_ip) - v(out_in)",
        "let za_real = real(za)",
        "let za_imag = imag(za)",
        "print za_real za_imag",
        "echo NOISE ENABLED",
        f"noise v(out_ip, out_in) imain_p lin 1 {IF:.6e} {IF:.6e} 1",
        *NOISE_PRINT,
        "echo NOISE DISABLED",
        "alter vaux_en dc = 0",
        f"noise v(out_ip, out_in) imain_p lin 1 {IF:.6e} {IF:.6e} 1",
        *NOISE_PRINT,
        "echo NOISE END",
        ".endc",
    ]))
    text = spice.deck("baseband noise of the I channel", body, levels=("tia_main", "tia_aux", "summer"))
    names = ["rt", "rterm", "zm_real", "zm_imag", "za_real", "za_imag"]
    values = spice.run("noise_baseband", text, expect=names)
    log = (spice.environment()[2] / "noise_baseband.log").read_text()
    try:
        enabled = log.split("NOISE ENABLED", 1)[1].split("NOISE DISABLED", 1)[0]
        disabled = log.split("NOISE DISABLED", 1)[1].split("NOISE END", 1)[0]
    except IndexError as error:
        raise spice.SimulationError("noise prints are missing from the log") from error
    return values, measure.noise_groups(enabled)[0], measure.noise_groups(disabled)[0]


def main():
    code = receiver.trimmed_code()

    gm, gm_noise, gm_resistance = transconductor()
    rsw_main, rsw_aux = switches()
    spice.emit("gm_ms", 1e3 * gm)
    spice.emit("gm_input_noise_nv", 1e9 * gm_noise)
    spice.emit("rsw_main_ohm", rsw_main)
    spice.emit("rsw_aux_ohm", rsw_aux)
    spice.emit("gm_output_resistance_ohm", gm_resistance)

    values, enabled, disabled = baseband(code, rsw_main, rsw_aux, gm_resistance)
    rt = values["rt"]
    spice.emit("rt_ohm", rt)
    main_transimpedance = complex(values["zm_real"], values["zm_imag"])
    aux_transimpedance = complex(values["za_real"], values["za_imag"])

    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    settings = dict(temperature=temperature, source_resistance=SOURCE_RESISTANCE,
                    main_resistance=rsw_main + rt, series_resistance=rsw_main + rt,
                    main_transimpedance=main_transimpedance, gm_input_noise=gm_noise)
    # current division between the transconductor's output resistance and the switch
    delivered = gm * gm_resistance / (gm_resistance + rsw_aux)
    factor, gain, cancellation, shares = measure.noise_factor(
        aux_transimpedance=aux_transimpedance, aux_transconductance=delivered,
        main_baseband_noise=enabled.get("xtia_m", 0.0),
        other_baseband_noise=math.sqrt(sum(value ** 2 for group, value in enabled.items()
                                           if group != "xtia_m")),
        **settings)
    mixer_first, _, _, _ = measure.noise_factor(
        aux_transimpedance=0.0, aux_transconductance=delivered,
        main_baseband_noise=disabled.get("xtia_m", 0.0),
        other_baseband_noise=math.sqrt(sum(value ** 2 for group, value in disabled.items()
                                           if group not in ("xtia_m", "xtia_ai", "xtia_aq"))),
        **settings)
    print("note: noise figure is an estimate from .noise of the baseband and the switch "
          "resistance through the four-phase noise-folding expression")
    # the gain from the source EMF, and from the pin as the gain bench takes it
    spice.emit("estimated_gain_db", 20 * math.log10(gain))
    spice.emit("estimated_pin_gain_db", 20 * math.log10(gain * (rsw_main + rt + SOURCE_RESISTANCE)
                                                      / (rsw_main + rt)))
    spice.emit("cancellation_db", 20 * math.log10(max(cancellation, 1e-6)))
    for name, share in shares.items():
        spice.emit(f"share_{name}", share)
    for group, density in sorted(enabled.items()):
        spice.emit(f"output_noise_{group}_nv", 1e9 * density)
    spice.emit("nf_mixer_first_db", 10 * math.log10(mixer_first))
    spice.emit("nf_db", 10 * math.log10(factor))


if __name__ == "__main__":
    spice.main("noise", main)
