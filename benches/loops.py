#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

# LOOP TABLE
# Each entry breaks one loop at one net. path runs from the ftnc_rx top down to
# the subcircuit that holds the net. drive lists the instances in that subcircuit
# that drive the net, load the ones that it drives; their connections move to a
# new net on their own side of the probe, and everything else stays where it is.
OTA_OUTPUTS = {
    "nets": ("outp", "outn"),
    "drive": {"outp": ("XM5", "XM7", "XCC1"), "outn": ("XM6", "XM8", "XCC2")},
}
LOOPS = {
    "main_tia_i": dict(figure="main_tia", path=("xtia_mi", "xota"), **OTA_OUTPUTS),
    "main_tia_q": dict(figure="main_tia", path=("xtia_mq", "xota"), **OTA_OUTPUTS),
    "aux_tia_i": dict(figure="aux_tia", path=("xtia_ai", "xota"), **OTA_OUTPUTS),
    "aux_tia_q": dict(figure="aux_tia", path=("xtia_aq", "xota"), **OTA_OUTPUTS),
    "summer_i": dict(figure="summer", path=("xsum_i", "xota"), **OTA_OUTPUTS),
    "summer_q": dict(figure="summer", path=("xsum_q", "xota"), **OTA_OUTPUTS),
    # the error amplifier output of the transconductor's bias loop, at the gate it
    # drives; the core is flat, as drawn and extracted, so its devices go by their gates
    "gm_bias": dict(figure="gm_bias", path=("xcore",), nets=("xgm_ctrl",), load={"xgm_ctrl": "gates"}),
}

# each OTA's tail node, for its headroom
TAILS = {"main_tia": ("xtia_mi", "xtia_mq"), "aux_tia": ("xtia_ai", "xtia_aq"), "summer": ("xsum_i", "xsum_q")}
TAIL_NODE = "xota.tail"

PORTS = ("rf lo0 lo90 lo180 lo270 out_ip out_in out_qp out_qn code5 code4 code3 code2 code1 code0 "
         "phase1 phase0 aux_en test_en test_pol track strobe cmp ibias vdd vss").split()
CODE_PINS = ("code5", "code4", "code3", "code2", "code1", "code0")

# bench states: LO static and all LO low, each with the weight code at 63 for
# every loop, and the summer again at code 0 and with the auxiliary path off
LO_STATES = {"lo_static": (1, 0, 0, 0), "lo_low": (0, 0, 0, 0)}
CODE_STATES = {"code63": (63, 1, None), "code0": (0, 1, ("summer",)), "aux_off": (63, 0, ("summer",))}
SWEEP = "ac dec 20 100 5g"
# Every operating point must converge by Newton or gmin stepping. Source
# stepping is off and the transient fallback is cut to 2 ns, and using it
# fails the bench, because an oscillating loop would otherwise hold ngspice
# for hours and then hand the ac runs a state that is no operating point.
OPTRAN = "optran 1 1 0 1n 2n 0"


class LoopError(RuntimeError):
    pass


# NETLIST SURGERY
def read_subckts(text):
    """Subcircuits of a netlist, as name -> (ports, body lines), with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = (words[1], ports, [])
        elif head == ".ends" and current:
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    return subckts


def instance_nodes(line, subckts):
    """Positions of the node tokens of an instance line."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        last = len(words)
        for k, word in enumerate(words[1:], 1):
            if "=" in word:
                last = k
                break
        return list(range(1, last - 1))
    if kind == "m":
        return [1, 2, 3, 4]
    if kind in "rclvide":
        return [1, 2]
    return []


def is_transistor(line, subckts):
    """A kit MOSFET, called as a subcircuit with drain, gate, source and body."""
    words = line.split()
    nodes = instance_nodes(line, subckts)
    return (words[0][0].lower() == "x" and len(nodes) == 4
            and re.fullmatch(r"sky130_fd_pr__[np]fet\w*", words[nodes[-1] + 1]) is not None)


def find_instance(body, name):
    for k, line in enumerate(body):
        words = line.split()
        if words and words[0].lower() == name.lower():
            return k, words
    raise LoopError(f"no instance {name}")


def splice(subckts, top, spec, tag):
    """Break one loop. Returns the probe nets at the top as [(x, y), ...] and
    the new top name; subckts is changed in place."""
    path = spec["path"]
    moved = {}
    for side in ("drive", "load"):
        for net, names in spec.get(side, {}).items():
            moved[net] = (side, {"gates"} if names == "gates" else {n.lower() for n in names})
    names = [top]
    for instance in path:
        ports, body = subckts[names[-1]]
        _, words = find_instance(body, instance)
        names.append(words[instance_nodes(" ".join(words), subckts)[-1] + 1])

    # the leaf copy: moved connections go to a new net, exported with the other side
    leaf = names[-1]
    if leaf not in subckts:
        raise LoopError(f"no subcircuit {leaf}")
    ports, body = subckts[leaf]
    body = list(body)
    exported = []
    for k, net in enumerate(spec["nets"]):
        if net not in moved:
            raise LoopError(f"{tag}: no instances listed for {net}")
        side, members = moved[net]
        new = f"{net}__{side}"
        hits = 0
        for j, line in enumerate(body):
            words = line.split()
            if not words:
                continue
            if members == {"gates"}:
                positions = [2] if is_transistor(line, subckts) else []
            elif words[0].lower() in members:
                positions = instance_nodes(line, subckts)
            else:
                continue
            for position in positions:
                if words[position] == net:
                    words[position] = new
                    hits += 1
            body[j] = " ".join(words)
        if hits == 0:
            raise LoopError(f"{tag}: {net} is not on any listed instance in {leaf}")
        pair = (new, net) if side == "drive" else (net, new)
        exported.append(pair)
    extra = []
    for pair in exported:
        extra += [n for n in pair if n not in ports and n not in extra]
    subckts[f"{leaf}__{tag}"] = (ports + extra, body)
    child, child_ports = f"{leaf}__{tag}", ports + extra

    # walk up, renaming the path's subcircuits and exporting the probe nets
    current = {net: net for pair in exported for net in pair}
    for level in range(len(path) - 1, -1, -1):
        parent = names[level]
        ports, body = subckts[parent]
        body = list(body)
        index, words = find_instance(body, path[level])
        nodes = instance_nodes(" ".join(words), subckts)
        upper = {}
        for net, name in current.items():
            if name in child_ports[:len(nodes)]:
                upper[net] = words[nodes[child_ports.index(name)]]
            else:
                upper[net] = f"{tag}__{net}"
        owner = {name: net for net, name in current.items()}
        added = [upper[owner[name]] for name in child_ports[len(nodes):]]
        words = words[:nodes[-1] + 1] + added + [child] + words[nodes[-1] + 2:]
        body[index] = " ".join(words)
        extra = list(dict.fromkeys(n for n in upper.values() if n not in ports))
        current = upper
        if level == 0:
            subckts[parent] = (ports + extra, body)
            return [(current[x], current[y]) for x, y in exported], parent, ports + extra
        name = f"{parent}__{tag}"
        subckts[name] = (ports + extra, body)
        child, child_ports = name, ports + extra
    raise LoopError("empty path")


def write_subckts(subckts, names):
    out = []
    for name in names:
        ports, body = subckts[name]
        out.append(f".subckt {name} " + " ".join(ports))
        out += body
        out.append(f".ends {name}")
    return "\n".join(out) + "\n"


# LOOP GAIN
def read_ac(path, count):
    """A wrdata file of an AC run with wr_singlescale and wr_vecnames: frequency
    and `count` complex vectors."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"missing data file {path}")
    with path.open() as handle:
        heading = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise LoopError(f"{path}: {error}") from error
    if not heading or heading[0] != "frequency":
        raise LoopError(f"{path}: no heading with frequency first")
    if data.shape[0] < 3 or data.shape[1] != 1 + 2 * count:
        raise LoopError(f"{path}: {data.shape} values for {count} complex vectors")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: values that are not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequency does not rise")
    return frequency, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def tian(vx, vy, i_current):
    """Loop gain from the voltage run (vx, vy on the two sides of the probe
    source, driving side first) and the current run (probe current, driving
    side to driven side, with 1 A injected on the driven side)."""
    tv = -vx / vy
    ti = -i_current / (i_current + 1)
    return (tv * ti - 1) / (tv + ti + 2)


def combine(voltage_run, current_run, mode):
    """Loop gain of a two-probe loop in a symmetric circuit. Each run holds
    (vx_p, vx_n, vy_p, vy_n, i_p, i_n) with the probes driven in antiphase (dm)
    or in phase (cm)."""
    sign = {"dm": -1, "cm": 1}[mode]
    vxp, vxn, vyp, vyn, _, _ = voltage_run
    _, _, _, _, ip, i_n = current_run
    return tian(vxp + sign * vxn, vyp + sign * vyn, (ip + sign * i_n) / 2)


def pair(run_dm, run_cm, first, k):
    """2 x 2 matrix at point k: rows the p and n lines, columns the antiphase and
    in-phase runs, from the vectors `first` and `first + 1` of each run."""
    return np.array([[run_dm[first][k], run_cm[first][k]], [run_dm[first + 1][k], run_cm[first + 1][k]]])


def return_matrix(voltage_dm, voltage_cm, current_dm, current_cm, k):
    """Return-ratio matrix of a loop broken on two lines at once, at point k.

    At the break the driving side is vx = -G vy - Zs ix (an amplifier G that
    senses the driven side, with output impedance Zs) and the driven side is
    vy = Zl iy, all 2 x 2 over the two lines. The voltage runs (ix = iy) give
    Zl and one equation in G and Zs, the current runs (vx = vy) the other.
    The return ratio is T = G Zl (Zl + Zs)^-1, whose one-line form is what
    Tian's probe reads."""
    xv, yv, iv = (pair(voltage_dm, voltage_cm, first, k) for first in (0, 2, 4))
    yc, ic = pair(current_dm, current_cm, 2, k), pair(current_dm, current_cm, 4, k)
    try:
        load = yv @ np.linalg.inv(iv)
        # current runs: (1 + G) vy = -Zs ix; voltage runs: xv = -G yv - Zs iv
        reflected = yc @ np.linalg.inv(ic) @ iv
        gain = (xv - reflected) @ np.linalg.inv(reflected - yv)
        source = -(np.eye(2) + gain) @ yc @ np.linalg.inv(ic)
        result = gain @ load @ np.linalg.inv(load + source)
    except np.linalg.LinAlgError as error:
        raise LoopError(f"probe runs that fix no return ratio: {error}") from error
    if not np.all(np.isfinite(result)):
        raise LoopError("probe runs that fix no return ratio: values that are not finite")
    return result


def two_line_loops(voltage_dm, voltage_cm, current_dm, current_cm):
    """Differential and common-mode loop gains of a loop broken on two lines.

    They are the characteristic loci of the return-ratio matrix (its two
    eigenvalues, followed from point to point). The one whose eigenvector at
    the lowest frequency is the more antiphase is the differential loop. In a
    symmetric circuit they equal combine()'s antiphase and in-phase readings.
    Where the two lines see different sources, as with one switch of a quad
    on, the differential and common-mode loops couple and the antiphase
    reading is no loop gain, while the loci still give the closed loop's
    stability."""
    count = len(voltage_dm[0])
    values = np.zeros((count, 2), dtype=complex)
    for k in range(count):
        value, vector = np.linalg.eig(return_matrix(voltage_dm, voltage_cm, current_dm, current_cm, k))
        if k and (abs(value[0] - values[k - 1, 0]) + abs(value[1] - values[k - 1, 1])
                  > abs(value[1] - values[k - 1, 0]) + abs(value[0] - values[k - 1, 1])):
            value, vector = value[::-1], vector[:, ::-1]
        if k == 0:
            p, n = vector
            share = np.abs(p - n) ** 2 / (np.abs(p - n) ** 2 + np.abs(p + n) ** 2)
        values[k] = value
    if abs(share[0] - share[1]) < 0.1:
        raise LoopError(f"loci that are neither differential nor common-mode ({share[0]:.2f}, {share[1]:.2f} antiphase)")
    differential = int(np.argmax(share))
    return values[:, differential], values[:, 1 - differential]


def phase_margin(frequency, gain):
    """Worst phase margin over the downward unity crossings, with its frequency.
    The phase is unwrapped from the lowest frequency, where a negative feedback
    loop must lie within 135 deg of zero."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * math.ceil((phase[0] - 180) / 360)
    if abs(phase[0]) > 135:
        raise LoopError(f"phase {phase[0]:.0f} deg at {frequency[0]:g} Hz, not a negative feedback loop")
    worst = None
    for k in range(len(frequency) - 1):
        if magnitude[k] >= 1 > magnitude[k + 1]:
            a, b = math.log(magnitude[k]), math.log(magnitude[k + 1])
            t = a / (a - b)
            crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** t
            margin = 180 + phase[k] + t * (phase[k + 1] - phase[k])
            if worst is None or margin < worst[0]:
                worst = (margin, crossing)
    if worst is None:
        raise LoopError("no unity crossing")
    return worst


def worst(cases):
    """The case with the smallest value, from (label, value) pairs."""
    if not cases:
        raise LoopError("no cases")
    return min(cases, key=lambda case: case[1])


# DECK
def frame(lo, code, aux_en, probes):
    lines = ["Vdd vdd 0 {vdd}", "Vss vss 0 0", "Iref vdd ibias 20u",
             "Vsrc src 0 0", "Rsrc src rfs 50", "Cblock rfs rfp 100p", "Cpad rfp 0 0.3p", "Rbond rfp rf 0.1"]
    for name, level in zip(("lo0", "lo90", "lo180", "lo270"), lo):
        lines += [f"V{name} {name}_d 0 {'{vdd}' if level else 0}", f"R{name} {name}_d {name} 20"]
    for k, pin in enumerate(CODE_PINS):
        lines.append(f"V{pin} {pin} 0 {'{vdd}' if (code >> (5 - k)) & 1 else 0}")
    lines += ["Vphase1 phase1 0 0", "Vphase0 phase0 0 0", f"Vaux_en aux_en 0 {'{vdd}' if aux_en else 0}"]
    lines += [f"V{pin} {pin} 0 0" for pin in ("test_en", "test_pol", "track", "strobe")]
    lines.append("Cload_cmp cmp 0 5f")
    for k, (x, y) in enumerate(probes):
        lines += [f"Vprobe{k} {x} {y} dc 0 ac 0", f"Iprobe{k} 0 {y} dc 0 ac 0"]
    return lines


def build(netlist_text, levels_text):
    """All subcircuits, with every loop broken. Returns (text of the copies,
    top name, top ports, {loop: [(x, y) probe nets]}, {loop: [probe indices]})."""
    subckts = read_subckts(netlist_text + "\n" + levels_text)
    if "ftnc_rx" not in subckts:
        raise LoopError("no ftnc_rx")
    top = "ftnc_rx"
    ports, body = subckts[top]
    subckts["ftnc_rx__probe"] = (list(ports), list(body))
    top = "ftnc_rx__probe"
    before = set(subckts)
    probes, index = [], {}
    for tag, spec in LOOPS.items():
        pairs, top, top_ports = splice(subckts, top, spec, tag)
        index[tag] = list(range(len(probes), len(probes) + len(pairs)))
        probes += pairs
    names = sorted(set(subckts) - before) + [top]
    return write_subckts(subckts, names), top, top_ports, probes, index


def control(state_list, probes, index, workdir, vdd):
    lines = [".control", OPTRAN, "set wr_singlescale", "set wr_vecnames"]
    for state, lo, code, aux_en, figures in state_list:
        levels = dict(zip(("lo0", "lo90", "lo180", "lo270"), lo))
        levels.update({pin: (code >> (5 - k)) & 1 for k, pin in enumerate(CODE_PINS)})
        levels["aux_en"] = aux_en
        lines.append(f"* {state}")
        lines += [f"alter V{pin} dc = {vdd if high else 0}" for pin, high in levels.items()]
        lines.append("op")
        for instances in TAILS.values():
            for instance in instances:
                lines.append(f"let vsd_{state}_{instance} = v(vdd) - v(xrx.{instance}.{TAIL_NODE})")
                lines.append(f"print vsd_{state}_{instance}")
        for tag, spec in LOOPS.items():
            if figures and spec["figure"] not in figures:
                continue
            modes = ("dm", "cm") if len(spec["nets"]) == 2 else ("se",)
            pairs = [probes[k] for k in index[tag]]
            vectors = [f"v({x})" for x, _ in pairs] + [f"v({y})" for _, y in pairs]
            vectors += [f"i(Vprobe{k})" for k in index[tag]]
            for mode in modes:
                signs = (1, -1) if mode == "dm" else (1, 1)
                for run, source in (("v", "Vprobe"), ("i", "Iprobe")):
                    lines += [f"alter {source}{k} acmag = {s}" for k, s in zip(index[tag], signs)]
                    lines.append(SWEEP)
                    lines.append(f"wrdata {workdir}/{state}_{tag}_{mode}_{run}.txt " + " ".join(vectors))
                    lines += [f"alter {source}{k} acmag = 0" for k in index[tag]]
    lines.append(".endc")
    return lines


def nodesets(raw):
    """.nodeset lines from an ASCII raw file of an operating point."""
    lines = raw.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:][:count]]
        start = lines.index("Values:") + 1
        values = [float(line.split()[-1]) for line in lines[start:start + count]]
    except (StopIteration, ValueError, IndexError) as error:
        raise LoopError(f"unreadable operating point: {error}") from error
    if len(values) != count or len(names) != count:
        raise LoopError("operating point is cut short")
    return [f".nodeset {name}={value:.6g}" for name, value in zip(names, values)
            if name.startswith("v(") and "#" not in name]


def states():
    out = []
    for lo_name, lo in LO_STATES.items():
        for code_name, (code, aux_en, figures) in CODE_STATES.items():
            out.append((f"{lo_name}_{code_name}", lo, code, aux_en, figures))
    return out


def margins(workdir, state_list):
    """{(figure, mode): [(case, margin, crossing)]} from the data files."""
    found = {}
    for state, _, _, _, figures in state_list:
        for tag, spec in LOOPS.items():
            if figures and spec["figure"] not in figures:
                continue
            modes = ("dm", "cm") if len(spec["nets"]) == 2 else ("se",)
            count = 3 * len(spec["nets"])
            runs, frequency = {}, None
            for mode in modes:
                for kind in ("v", "i"):
                    points, runs[mode, kind] = read_ac(Path(workdir) / f"{state}_{tag}_{mode}_{kind}.txt", count)
                    if frequency is None:
                        frequency = points
                    elif len(points) != len(frequency) or not np.allclose(points, frequency):
                        raise LoopError(f"{state} {tag}: the runs have different frequencies")
            if modes == ("se",):
                gains = {"se": tian(runs["se", "v"][0], runs["se", "v"][1], runs["se", "i"][2])}
            else:
                try:
                    dm, cm = two_line_loops(runs["dm", "v"], runs["cm", "v"], runs["dm", "i"], runs["cm", "i"])
                except LoopError as error:
                    raise LoopError(f"{state} {tag}: {error}") from error
                gains = {"dm": dm, "cm": cm}
            for mode, gain in gains.items():
                try:
                    margin, crossing = phase_margin(frequency, gain)
                except LoopError as error:
                    raise LoopError(f"{state} {tag} {mode}: {error}") from error
                found.setdefault((spec["figure"], mode), []).append((f"{state} {tag}", margin, crossing))
    return found


def main():
    _, netlist, workdir = spice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    levels = "\n".join((spice.ROOT / "netlist" / f"{name}.spice").read_text() for name in spice.LEVELS)
    copies, top, top_ports, probes, index = build(netlist.read_text(), levels)
    (workdir / "loops_probed.spice").write_text(copies)
    state_list = states()
    extra_nets = top_ports[len(PORTS):]
    body = frame(LO_STATES["lo_static"], 63, 1, probes)
    body.append(f"Xrx {' '.join(PORTS + extra_nets)} {top}")
    body.append(".include loops_probed.spice")
    title = "loops: Tian's probe in every amplifier of the receiver"

    # Each ac run repeats the operating point, and from a cold start that takes
    # gmin stepping. The first deck finds it once and the second starts from it.
    raw = workdir / "loops_op.raw"
    # the frame's guesses, and the VCM guess for every amplifier output that the
    # probes bring to the top
    guesses = [line for line in (spice.ROOT / "benches" / "frame.inc").read_text().splitlines()
               if line.startswith(".nodeset")]
    vcm_guess = next(line.split("=")[1] for line in guesses if line.startswith(".nodeset v(xrx.vcm)="))
    named = {line.split("(")[1].split(")")[0] for line in guesses}
    guesses += [f".nodeset v({net})={vcm_guess}" for net in extra_nets
                if f"xrx.{net}" in named or (net.endswith("__drive") and not net.startswith("gm_bias"))]
    control_op = [".control", OPTRAN, "op", "set filetype=ascii", f"write {raw}", ".endc"]
    spice.run("loops_op", spice.deck(title, "\n".join(body + guesses + control_op)), workdir=workdir)
    if not raw.is_file():
        raise LoopError("no operating point written")
    (workdir / "loops_nodeset.inc").write_text("\n".join(nodesets(raw.read_text())) + "\n")
    body.append(".include loops_nodeset.inc")
    body += control(state_list, probes, index, workdir, spice.corner_vdd())
    values = spice.run("loops", spice.deck(title, "\n".join(body)), workdir=workdir)

    found = margins(workdir, state_list)
    report = []
    for (figure, mode), cases in sorted(found.items()):
        name = f"{figure}_{mode}_pm_deg" if mode != "se" else f"{figure}_pm_deg"
        _, margin = worst([(case, value) for case, value, _ in cases])
        spice.emit(name, margin, 4)
        for case, value, crossing in cases:
            report.append(f"{corner} {name} {case}: {value:.1f} deg at {crossing / 1e6:.3g} MHz")
    for figure, instances in TAILS.items():
        keys = [k for k in values if k.startswith("vsd_") and any(k.endswith(i) for i in instances)]
        if not keys:
            raise LoopError(f"no tail voltage for {figure}")
        spice.emit(f"{figure}_tail_vsd_v", min(values[k] for k in keys), 4)
    (workdir / "loops_detail.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report), file=sys.stderr)


if __name__ == "__main__":
    spice.main("loops", main, errors=(LoopError, OSError))
