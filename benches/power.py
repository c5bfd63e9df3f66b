import re

import receiver
import spice

IF = 2e6
SIGNAL_DBM = -50
START = 0.3e-6
STOP = 0.6e-6

# supply of each block, by the instances that draw it
BLOCKS = {
    "bias": ("xbias",),
    # transconductor and injector; the drawn core has one supply pin
    "rf_core": ("xcore",),
    "main_tias": ("xtia_mi", "xtia_mq"),
    "aux_tias": ("xtia_ai", "xtia_aq"),
    "summers": ("xsum_i", "xsum_q"),
    "comparator": ("xcds", "xcmp"),
}


def metered(text, level, instances):
    """A level whose listed instances each draw vdd through a zero source of
    their own, named v<instance>_supply."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found, out = set(), []
    for line in lines:
        words = line.split()
        if words and words[0] in instances:
            if words.count("vdd") != 1:
                raise spice.SimulationError(f"{level}: {words[0]} has no single vdd")
            name = words[0]
            out.append(f"v{name}_supply vdd vdd_{name} 0")
            out.append(re.sub(r"(?<=\s)vdd(?=\s)", f"vdd_{name}", line))
            found.add(name)
        else:
            out.append(line)
    missing = set(instances) - found
    if missing:
        raise spice.SimulationError(f"{level}: no instance {' '.join(sorted(missing))}")
    path = spice.environment()[2] / f"power_{level}.spice"
    path.write_text("\n".join(out) + "\n")
    return path


def main():
    top = [name for names in BLOCKS.values() for name in names]
    replace = {"ftnc_rx": metered((spice.ROOT / "netlist" / "ftnc_rx.spice").read_text(), "ftnc_rx", top)}
    probes = {name: f"v.xrx.v{name}_supply" for name in top}
    amplitude = receiver.dbm_to_peak(SIGNAL_DBM)
    lines = [
        receiver.supply(),
        ".include " + str(spice.ROOT / "benches" / "frame.inc"),
        receiver.static_controls(32),
        "vtest_pol test_pol 0 0",
        f"vant ant_s 0 sin(0 {amplitude:.6e} {receiver.LO_FREQUENCY + IF:.8e})",
        ".control",
        "set num_threads=1",
        "save vsupply#branch " + " ".join(f"{probe}#branch" for probe in probes.values()),
        receiver.transient(STOP),
        f"meas tran supply_current avg i(vsupply) from={START:g} to={STOP:g}",
    ]
    for name, probe in probes.items():
        lines.append(f"meas tran current_{name} avg i({probe}) from={START:g} to={STOP:g}")
    names = ["supply_current"] + [f"current_{name}" for name in probes]
    lines += [f"print {name}" for name in names]
    lines.append(".endc")
    values = spice.run("power", spice.deck("supply power while receiving", "\n".join(lines),
                                           replace=replace), expect=names)
    vdd = spice.corner_vdd()
    # vsupply delivers its current out of its positive node, which ngspice counts negative
    spice.emit("power_mw", -1e3 * vdd * values["supply_current"])
    for block, instances in BLOCKS.items():
        current = sum(values[f"current_{name}"] for name in instances)
        spice.emit(f"power_{block}_mw", 1e3 * vdd * current)


if __name__ == "__main__":
    spice.main("power", main)
