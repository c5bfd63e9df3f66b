import os

import receiver
import spice

RF = receiver.LO_FREQUENCY + 2e6
IF = 1e6
BOLTZMANN = 1.380649e-23
# bias cell and the 20 uA reference, with a buffered copy of VCM (vt) for the
# bench's own terminations, since VCM itself is a 20 kohm node
BIAS = ("iref vdd ibias 20u\n"
        "xbias ibias vcm ib_gm ib_inj ib_mi ib_mq ib_ai ib_aq ib_si ib_sq vdd 0 bias\n"
        "ebuffer vt 0 vcm 0 1")


def transconductor():
    """Transconductance at RF into a short, its input-referred noise, its supply
    current and its output resistance.

    The transconductor is read inside the RF core, as drawn, with gm_out
    brought out, the LO low and the injector off. The output rests on 225 ohm
    to VCM, as the auxiliary TIAs hold it, and on 1 ohm and 1 uF that short it
    at RF. The 225 ohm is noiseless, so the noise is the transconductor's own.
    The current is the core's, with the 20 uA that ib_gm draws from the cell
    and the injector's idle current.
    """
    core = spice.cell_copy("rf_core", "rf_core_gm", ports=("gm_out",))
    body = "\n".join([
        f".include {core}",
        "vsupply vdd 0 {vdd}",
        "vsupply_gm vdd_gm 0 {vdd}",
        BIAS,
        "vrf drive 0 dc 0 ac 1",
        "cdrive drive rf 1u",
        "rdrive rf vt 1meg noisy=0",
        *receiver.CORE_OFF,
        "xcore rf lo0 lo90 lo180 lo270 xip xin xqp xqn gip gin aip ain aqp aqn",
        "+ test_en test_pol vcm ib_gm ib_inj vdd_gm 0 gm_out rf_core_gm",
        "rload gm_out vt 225 noisy=0",
        "rsense gm_out sense 1 noisy=0",
        "cshort sense 0 1u",
        "iout 0 gm_out dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "op",
        "let gm_current_ma = -1e3 * i(vsupply_gm)",
        "let gm_output_offset_mv = 1e3 * (v(gm_out) - v(vcm))",
        "print gm_current_ma gm_output_offset_mv",
        f"ac lin 1 {RF:.6e} {RF:.6e}",
        "let gm_ms = 1e3 * abs((v(gm_out) - v(sense)) / v(rf))",
        "print gm_ms",
        f"noise v(gm_out, sense) vrf lin 1 {RF:.6e} {RF:.6e}",
        "setplot noise1",
        "let gm_input_noise_nv = 1e9 * inoise_spectrum",
        "let gm_excess = inoise_spectrum ^ 2 * 1e-3 * ac1.gm_ms / (4 * $boltzmann * ($temperature + 273.15))",
        "print gm_input_noise_nv gm_excess",
        "setplot ac1",
        "alter vrf ac = 0",
        "alter iout ac = 1",
        "alter rsense = 1e12",
        f"ac lin 1 {RF:.6e} {RF:.6e}",
        "let gm_output_resistance_ohm = 1 / real(1 / v(gm_out) - 1 / 225)",
        "print gm_output_resistance_ohm",
        ".endc",
    ])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    return body.replace("$boltzmann", f"{BOLTZMANN:.6e}").replace("($temperature + 273.15)", f"{kelvin:.2f}")


def core():
    """Switch resistance and RF node capacitance of the RF core, lo0 high.

    The main path ends in Rt and the capacitor at g, the auxiliary path in
    330 pF and 1 kohm to VCM for each input. A 0 V source in front of each load
    measures its current, so the switch current is the test current less the
    load current, whatever the impedance on the far side of the switch.
    """
    lines = ["vsupply vdd 0 {vdd}", BIAS,
             "vrf drive vt dc 0 ac 0",
             "vport drive rf 0",
             "cpad rf 0 0.3p",
             "vlo0 lo0 0 {vdd}", "vlo90 lo90 0 0", "vlo180 lo180 0 0", "vlo270 lo270 0 0",
             "vtest_en test_en 0 0", "vtest_pol test_pol 0 0",
             "xcore rf lo0 lo90 lo180 lo270 xip xin xqp xqn gip gin aip ain aqp aqn",
             "+ test_en test_pol vcm ib_gm ib_inj vdd 0 rf_core"]
    for node in ("ip", "in", "qp", "qn"):
        lines += [f"vload_x{node} x{node} xl{node} 0",
                  f"rt_{node} xl{node} g{node} 25",
                  f"cg_{node} g{node} 0 170p",
                  f"rg_{node} g{node} vt 1",
                  f"vload_a{node} a{node} al{node} 0",
                  f"ca_{node} al{node} 0 330p",
                  f"ra_{node} al{node} vt 1k"]
    lines += [
        "imain 0 xip dc 0 ac 0",
        "iaux 0 aip dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "op",
        "alter imain ac = 1",
        f"ac lin 1 {IF:.6e} {IF:.6e}",
        "let rsw_main_ohm = abs((v(xip) - v(rf)) / (1 - i(vload_xip)))",
        "print rsw_main_ohm",
        "alter imain ac = 0",
        "alter iaux ac = 1",
        f"ac lin 1 {IF:.6e} {IF:.6e}",
        "let rsw_aux_ohm = abs((v(aip) - v(xcore.gm_out)) / (1 - i(vload_aip)))",
        "print rsw_aux_ohm",
        "alter iaux ac = 0",
        "alter vrf ac = 1",
        f"ac lin 1 {receiver.LO_FREQUENCY:.6e} {receiver.LO_FREQUENCY:.6e}",
        f"let rf_capacitance_pf = 1e12 * imag(i(vport)) / (2 * pi * {receiver.LO_FREQUENCY:.6e})",
        "print rf_capacitance_pf",
        ".endc",
    ]
    return "\n".join(lines)


def main():
    gm = spice.run("gm_block_transconductor",
                   spice.deck("transconductor in the RF core at RF", transconductor(), levels=()),
                   expect=["gm_ms", "gm_input_noise_nv", "gm_excess", "gm_current_ma",
                           "gm_output_offset_mv", "gm_output_resistance_ohm"])
    switches = spice.run("gm_block_core", spice.deck("RF core switches and RF node", core(), levels=()),
                         expect=["rsw_main_ohm", "rsw_aux_ohm", "rf_capacitance_pf"])
    for name in ("gm_ms", "gm_input_noise_nv", "gm_excess", "gm_current_ma", "gm_output_offset_mv",
                 "gm_output_resistance_ohm"):
        spice.emit(name, gm[name])
    for name in ("rsw_main_ohm", "rsw_aux_ohm", "rf_capacitance_pf"):
        spice.emit(name, switches[name])


if __name__ == "__main__":
    spice.main("gm_block", main)
