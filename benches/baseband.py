import cmath
import math
import re

import noise
import receiver
import spice

IF = 1e6
LOW = 1e3
CODE = 32
PHASES = 4
SOURCE_RESISTANCE = 50.0
# each OTA, the level that holds it, the instance in the bench, and the
# differential output that its noise is read at
AMPLIFIERS = {
    "main": ("tia_main", "xtia_m", ("moip", "moin")),
    "aux": ("tia_aux", "xtia_ai", ("aoip", "aoin")),
    "summer": ("summer", "xsum", ("out_ip", "out_in")),
}
# each OTA's two inputs in the bench once the probe is in
INPUTS = {
    "main": ("xtia_m.vp_probe", "xtia_m.vn"),
    "aux": ("xtia_ai.vp_probe", "xtia_ai.vn"),
    "summer": ("xsum.sp_probe", "xsum.sn"),
}
RT = 25.7  # drawn Rt of the main TIA


class BasebandError(ValueError):
    pass


# MEASUREMENTS
def probed_level(text, name):
    """A level's subcircuit with a zero voltage source between its OTA and the
    OTA's first input, so the OTA's own input can be driven and read."""
    lines = text.splitlines()
    inside, hits = False, 0
    out = []
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        if inside and words and words[0].lower() == "xota":
            node = words[1]
            words[1] = f"{node}_probe"
            out.append(f"vprobe {node}_probe {node} dc 0 ac 0")
            line = " ".join(words)
            hits += 1
        out.append(line)
    if hits != 1:
        raise BasebandError(f"{name}: found {hits} OTA instances, not one")
    return "\n".join(out) + "\n"


def amplifier_noise(text, prefix):
    """Output noise density of one OTA's devices and its flicker share, from
    ngspice's noise print. prefix is the OTA's instance path (xtia_m.xota.)."""
    total = 0.0
    flicker = 0.0
    found = 0
    for name, value in re.findall(r"^\s*(onoise[._]\S+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            density = float(value)
        except ValueError as error:
            raise BasebandError(f"unreadable noise line {name} = {value}") from error
        if not math.isfinite(density) or density < 0:
            raise BasebandError(f"{name} is {value}")
        if name.startswith("onoise.m."):
            path = name[len("onoise.m."):]
            if not path.startswith(prefix):
                continue
            last = path.split(".")[-1]
            if last.startswith("msky130"):
                total += density ** 2
                found += 1
            elif last == "1overf":
                flicker += density ** 2
        elif name.startswith("onoise_r."):
            path = name[len("onoise_r."):]
            if not path.startswith(prefix):
                continue
            if path.endswith("_1overf"):
                flicker += density ** 2
            elif not path.endswith("_thermal"):
                total += density ** 2
                found += 1
    if found == 0 or total == 0:
        raise BasebandError(f"no noise from devices under {prefix}")
    return math.sqrt(total), flicker / total


def noise_gain(text):
    """Gain from the noise input to the output, from the two spectra."""
    values = dict(re.findall(r"^\s*([io]noise_spectrum)\s*=\s*(\S+)\s*$", text, re.M))
    try:
        output = float(values["onoise_spectrum"])
        source = float(values["inoise_spectrum"])
    except (KeyError, ValueError) as error:
        raise BasebandError("no readable noise spectra") from error
    if not (source > 0 and math.isfinite(output) and output > 0):
        raise BasebandError(f"noise spectra {output}, {source}")
    return output / source


def open_loop(frequency, gain, at):
    """|A| at a frequency, interpolated on a log axis."""
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise BasebandError("frequency and gain differ in length or are too short")
    if not frequency[0] <= at <= frequency[-1]:
        raise BasebandError(f"{at:g} Hz lies outside the sweep")
    for k in range(len(frequency) - 1):
        if frequency[k] <= at <= frequency[k + 1]:
            a, b = math.log(frequency[k]), math.log(frequency[k + 1])
            t = 0.0 if b == a else (math.log(at) - a) / (b - a)
            low, high = abs(gain[k]), abs(gain[k + 1])
            if not (low > 0 and high > 0):
                raise BasebandError("gain is zero")
            return math.exp(math.log(low) + t * (math.log(high) - math.log(low)))
    raise BasebandError("frequency does not rise")


def phase_difference(main, aux):
    """Phase of the main transfer less that of the auxiliary one, which enters
    the summer with the opposite sign, in degrees within (-180, 180]."""
    if main == 0 or aux == 0:
        raise BasebandError("a transfer is zero")
    difference = math.degrees(cmath.phase(main / -aux))
    return 180.0 if difference == -180.0 else difference


# DECK
def deck_body(rterm_main, rterm_aux):
    lines = [
        "vsupply vdd 0 {vdd}",
        noise.BIAS,
        receiver.static_controls(CODE),
        "xtia_m xip xin gip gin moip moin vcm ib_mi vdd 0 tia_main",
        "xtia_ai aip ain aoip aoin vcm ib_ai vdd 0 tia_aux",
        "xtia_aq aqp aqn aoqp aoqn vcm ib_aq vdd 0 tia_aux",
        "xsum moip moin aoip aoin aoqp aoqn out_ip out_in",
        "+ code5 code4 code3 code2 code1 code0 phase1 phase0 aux_en vcm ib_si vdd 0 summer",
        f"rterm_xip xip vt {rterm_main:.6e} noisy=0",
        f"rterm_xin xin vt {rterm_main:.6e} noisy=0",
    ]
    lines += [f"rterm_{node} {node} vt {rterm_aux:.6e} noisy=0" for node in ("aip", "ain", "aqp", "aqn")]
    lines += ["cout_ip out_ip 0 1.5p", "cout_in out_in 0 1.5p",
              "imain_p 0 xip dc 0 ac 0", "imain_n xin 0 dc 0 ac 0",
              "iaux_p 0 aip dc 0 ac 0", "iaux_n ain 0 dc 0 ac 0"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]

    # open loop of each OTA, driven from its own probe
    for name, (_, instance, (outp, outn)) in AMPLIFIERS.items():
        probe, other = INPUTS[name]
        control += [f"alter v.{instance}.vprobe acmag = 1", "ac dec 10 1e3 1e7",
                    f"let vid = v({probe}) - v({other})",
                    f"let vod = v({outp}) - v({outn})",
                    f"wrdata open_loop_{name}.txt vod vid",
                    f"alter v.{instance}.vprobe acmag = 0"]

    # the two paths to the summer output
    control += ["alter imain_p acmag = 0.5", "alter imain_n acmag = 0.5", f"ac lin 1 {IF:g} {IF:g}",
                "let hm = v(out_ip) - v(out_in)", "let hm_real = real(hm)", "let hm_imag = imag(hm)",
                "print hm_real hm_imag",
                "alter imain_p acmag = 0", "alter imain_n acmag = 0",
                "alter iaux_p acmag = 0.5", "alter iaux_n acmag = 0.5", f"ac lin 1 {IF:g} {IF:g}",
                "let ha = v(out_ip) - v(out_in)", "let ha_real = real(ha)", "let ha_imag = imag(ha)",
                "print ha_real ha_imag",
                "alter iaux_p acmag = 0", "alter iaux_n acmag = 0"]

    # each OTA's noise at its own output, referred to its own input
    for name, (_, instance, (outp, outn)) in AMPLIFIERS.items():
        control += [f"echo NOISE {name} BEGIN",
                    f"noise v({outp}, {outn}) v.{instance}.vprobe lin 1 {IF:g} {IF:g} 1",
                    "print all", f"echo NOISE {name} END"]
    control.append(".endc")
    return "\n".join(lines + control)


def main():
    workdir = spice.environment()[2]
    _, _, _, gm_resistance = noise.transconductor()
    rsw_main, rsw_aux = noise.switches()
    rterm_main = PHASES * (rsw_main + SOURCE_RESISTANCE) + (PHASES - 1) * RT
    rterm_aux = PHASES * (rsw_aux + gm_resistance)
    spice.emit("rterm_main_ohm", rterm_main)
    spice.emit("rterm_aux_ohm", rterm_aux)

    replace = {}
    for name, (level, _, _) in AMPLIFIERS.items():
        text = (spice.ROOT / "netlist" / f"{level}.spice").read_text()
        path = workdir / f"{level}_probed.spice"
        path.write_text(probed_level(text, level))
        replace[level] = path
    text = spice.deck("baseband amplifiers in their own stages", deck_body(rterm_main, rterm_aux),
                      levels=("tia_main", "tia_aux", "summer"), replace=replace)
    values = spice.run("baseband", text, expect=["hm_real", "hm_imag", "ha_real", "ha_imag"])
    log = (workdir / "baseband.log").read_text()

    for name, (_, instance, _) in AMPLIFIERS.items():
        frequency, gain = read_ac(workdir / f"open_loop_{name}.txt")
        spice.emit(f"{name}_ota_dc_gain_db", 20 * math.log10(open_loop(frequency, gain, LOW)))
        spice.emit(f"{name}_ota_gbw_mhz", open_loop(frequency, gain, IF) * IF / 1e6)
        try:
            section = log.split(f"NOISE {name} BEGIN", 1)[1].split(f"NOISE {name} END", 1)[0]
        except IndexError as error:
            raise BasebandError(f"noise print of {name} is missing") from error
        density, flicker = amplifier_noise(section, f"{instance}.xota.")
        spice.emit(f"{name}_ota_noise_nv", 1e9 * density / noise_gain(section))
        spice.emit(f"{name}_ota_flicker_share", flicker)

    main_transfer = complex(values["hm_real"], values["hm_imag"])
    aux_transfer = complex(values["ha_real"], values["ha_imag"])
    spice.emit("main_phase_deg", math.degrees(cmath.phase(main_transfer)))
    spice.emit("aux_phase_deg", math.degrees(cmath.phase(-aux_transfer)))
    spice.emit("path_phase_difference_deg", phase_difference(main_transfer, aux_transfer))


def read_ac(path):
    """Frequency and the ratio of two complex vectors from a wrdata file."""
    import numpy

    if not path.is_file():
        raise BasebandError(f"missing data file {path}")
    with path.open() as handle:
        heading = handle.readline().split()
        try:
            data = numpy.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BasebandError(f"{path}: {error}") from error
    if not heading or heading[0] != "frequency" or data.shape[1] != 5 or data.shape[0] < 2:
        raise BasebandError(f"{path}: expected frequency and two complex vectors")
    if not numpy.all(numpy.isfinite(data)):
        raise BasebandError(f"{path}: values that are not finite")
    denominator = data[:, 3] + 1j * data[:, 4]
    if numpy.any(denominator == 0):
        raise BasebandError(f"{path}: zero input voltage")
    return list(data[:, 0]), list((data[:, 1] + 1j * data[:, 2]) / denominator)


if __name__ == "__main__":
    spice.main("baseband", main, errors=(BasebandError, OSError))
