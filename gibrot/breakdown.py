"""Gibrot noise breakdown"""

import ctypes
import re

import numpy as np

PREFIX = "onoise_"
TOTAL = "onoise_spectrum"
TOLERANCE = 1e-3

# blocks of the shifter by instance
SHIFTER_BLOCKS = [
    (r"xhybrid$", "hybrid"),
    (r"xtrim_[iq]$", "varactor banks"),
    (r"xbias$", "bias"),
    (r"x(bit|sel)_", "bit drivers"),
    (r"xvga_(feed|decouple)_[iq]$", "VGA primary supplies"),
    (r"x(wire_|vgat_[iq]$|outt$)", "coils, transformers and drawn wires"),
]

# buffer parts by role
BUFFER_ROLES = [
    (r"xamp\d*$", "gain device"),
    (r"xcascode\d*$", "cascode"),
    (r"x(load|bias|couple|cascode_feed|cascode_bypass|supply_feed|decouple)$", "coil, feeds and caps"),
]

# VGA pair parts by role, schematic names
VGA_ROLES = [
    (r"xinput_", "VGA input devices"),
    (r"xsignal_", "VGA signal devices"),
    (r"xdump_decouple_", "VGA bypass caps"),
    (r"xdump_", "VGA dump devices"),
    (r"x(bypass_|couple_|bias_decouple$)", "VGA bypass caps"),
    (r"x(pullup_|bias_[iq]$)", "VGA feed resistors"),
]

# interpolator parts by role, schematic names
INTERP_ROLES = [
    (r"x[iq]_(pos|neg)$", "interpolator pairs"),
    (r"x[iq]_[ab][pn]$", "interpolator quads"),
    (r"xdamp$", "interpolator damping"),
    (r"x(pull_|bypass_|decap_)", "interpolator pull-ups and caps"),
]

# the testbench around the shifter
BENCH_PARTS = [
    (r"xload$", "mixer transconductor load"),
    (r"(rl_|xprobe$|rprobe$|rsource$|rport$|cblock$)", "bench parts"),
]

EXTRACTED = re.compile(r"x\d+$")
FLOATING = re.compile(r"rfloat\d+$")


class BreakdownError(ValueError):
    """The noise plot cannot be split into blocks that add up."""


def device_totals(names):
    """Names of the device totals in a noise plot, leaving out their parts.

    A part's name is its device's name followed by an underscore and more.
    """
    noise = {name for name in names if name.startswith(PREFIX) and name != TOTAL}
    totals = []
    for name in sorted(noise):
        cuts = [match.start() for match in re.finditer("_", name) if match.start() > len(PREFIX)]
        if not any(name[:cut] in noise for cut in cuts):
            totals.append(name)
    if not totals:
        raise BreakdownError("the noise plot holds no device noise")
    return totals


def instances(text):
    """Nodes and model of every instance of each subcircuit in a netlist, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = found.setdefault(words[1], {})
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current[words[0]] = [word for word in words[1:] if "=" not in word]
    return found


def _match(rules, key, where):
    for pattern, block in rules:
        if re.match(pattern, key):
            return block
    raise BreakdownError(f"{key} in {where} belongs to no block")


def _dummy(connections, cell, key):
    """A transistor drawn only for matching, every terminal on ground."""
    nodes = connections[cell][key][:-1]
    return _model(connections, cell, key) == "npn13g2" and set(nodes) <= {"gnd", "0"}


def _vga_role(key, connections):
    if FLOATING.match(key):
        return "floating-net ties of the extraction"
    if EXTRACTED.match(key):
        model = _model(connections, "vga_pair", key)
        if _dummy(connections, "vga_pair", key):
            return "VGA dummy devices"
        if model == "cap_cmim":
            return "VGA bypass caps"
        if model == "rppd":
            return "VGA feed resistors"
        raise BreakdownError(f"{key} in vga_pair is a {model}, which no role holds")
    return _match(VGA_ROLES, key, "vga_pair")


def _interp_role(key, connections):
    if FLOATING.match(key):
        return "floating-net ties of the extraction"
    if EXTRACTED.match(key):
        model = _model(connections, "interp", key)
        nodes = set(connections["interp"][key][:-1])
        if _dummy(connections, "interp", key):
            return "interpolator dummy devices"
        if model == "rppd" and {"outp", "outn"} <= nodes:
            return "interpolator damping"
        if model in ("rppd", "cap_cmim"):
            return "interpolator pull-ups and caps"
        raise BreakdownError(f"{key} in interp is a {model}, which no role holds")
    return _match(INTERP_ROLES, key, "interp")


def _model(connections, cell, key):
    try:
        return connections[cell][key][-1]
    except (KeyError, IndexError):
        raise BreakdownError(f"{key} is not in the netlist of {cell}")


def block(name, connections):
    """Block that a device total of the noise plot belongs to.

    The name is the type letter, the instance path and the device, joined by
    dots, except for a device at the top of the bench. connections holds the
    netlist's instances, for the drawn blocks whose parts the extraction names
    by number only.
    """
    if not name.startswith(PREFIX):
        raise BreakdownError(f"{name} is not an output noise vector")
    words = name[len(PREFIX):].split(".")
    if len(words) == 1:
        return _match(BENCH_PARTS, words[0], "the testbench")
    path, device = words[1:-1], words[-1]
    if not path:
        raise BreakdownError(f"{name} has no instance path")
    if path[0] != "xdut":
        return _match(BENCH_PARTS, path[0], "the testbench")
    if len(path) < 2:
        raise BreakdownError(f"{name} sits in no block of the shifter")

    # split the drawn blocks by role
    key = path[2] if len(path) > 2 else device
    if path[1] == "xvga":
        return _vga_role(key, connections)
    if path[1] == "xinterp":
        return _interp_role(key, connections)
    if path[1] in ("xbuf_i", "xbuf_q"):
        return f"buffer {path[1][-1].upper()} " + _match(BUFFER_ROLES, key, "buffer")
    return _match(SHIFTER_BLOCKS, path[1], "the shifter")


def shares(densities, total, connections):
    """Share of each block in the output noise power, largest first.

    densities maps each device total's name to its output noise in V/sqrt(Hz)
    and total is the plot's onoise_spectrum. The squares must add up to the
    total's square within TOLERANCE.
    """
    if not densities:
        raise BreakdownError("no device noise to share out")
    power = {}
    for name, density in densities.items():
        density = float(density)
        if not np.isfinite(density) or density < 0:
            raise BreakdownError(f"{name} holds {density}, not a noise density")
        group = block(name, connections)
        power[group] = power.get(group, 0.0) + density ** 2
    total = float(total)
    if not np.isfinite(total) or total <= 0:
        raise BreakdownError(f"the total output noise is {total}")
    added = sum(power.values())
    if abs(added / total ** 2 - 1) > TOLERANCE:
        raise BreakdownError(f"the device totals add up to {added / total ** 2:.5f} of the total output noise power")
    ranked = sorted(power.items(), key=lambda item: item[1], reverse=True)
    return [(group, 100 * value / added) for group, value in ranked]


def table(ranked, heading):
    """Text of the breakdown table."""
    width = max(len(group) for group, _ in ranked)
    lines = [f"# {heading}", f"{'block':<{width}}  share_pct"]
    lines += [f"{group:<{width}}  {share:9.2f}" for group, share in ranked]
    return "\n".join(lines) + "\n"


def plot_vectors(session):
    """Names of the vectors in the simulator's current plot."""
    spice = session.spice
    spice.ngSpice_CurPlot.restype = ctypes.c_char_p
    spice.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
    spice.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    listing = spice.ngSpice_AllVecs(spice.ngSpice_CurPlot())
    names, index = [], 0
    while listing and listing[index]:
        names.append(listing[index].decode(errors="replace"))
        index += 1
    return names


def measure(session, connections):
    """Block shares of the present noise plot, largest first, and its total output noise."""
    names = plot_vectors(session)
    if TOTAL not in names:
        raise BreakdownError("the current plot is not a noise spectrum")
    densities = {}
    for name in device_totals(names):
        values = session.vector(name)
        if values.size != 1:
            raise BreakdownError(f"{name} holds {values.size} points; run the noise analysis at one frequency")
        densities[name] = abs(values[0])
    total = abs(session.vector(TOTAL)[0])
    return shares(densities, total, connections), total
