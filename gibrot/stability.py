"""Gibrot stability figure"""

import os
import sys

from gibrot import measure

# Nodes that benches/stability.sp writes, in its order, and the time of its kick
WATCHED = ["outp", "outn", "xbench.xdut.int_op", "xbench.xdut.int_on", "xbench.xdut.vga_i", "xbench.xdut.vga_q",
           "xbench.xdut.vb_buf", "xbench.xdut.vb_vga", "xbench.xdut.vb_int", "xbench.xdut.ntail",
           "vdd", "xbench.xdut.xbuf_i.supply", "xbench.xdut.xbuf_q.supply", "xbench.xdut.vga_supply_i",
           "xbench.xdut.vga_supply_q"]
KICK = 50e-12
FAST = dict(early=(0.1e-9, 0.3e-9), late=(1.8e-9, 2.0e-9), band_hz=(10e9, None))
KICK_RESPONSE = (0.0, 0.1e-9)
SLOW = dict(early=(0.5e-9, 2.5e-9), late=(18e-9, 20e-9), band_hz=(0.2e9, 10e9), step=2e-12)
SIDE_REFERENCE = 1e-3


def side_label(node):
    """Name of a watched node in the figures, unique among them."""
    return node.removeprefix("xbench.xdut.").replace(".", "_")


def side_waves(waves):
    """Common modes, the interpolator output, the VGA outputs, the bias nodes and the supplies."""
    side = {"out_cm": (waves["outp"] + waves["outn"]) / 2,
            "interp_cm": (waves["xbench.xdut.int_op"] + waves["xbench.xdut.int_on"]) / 2,
            "interp_diff": waves["xbench.xdut.int_op"] - waves["xbench.xdut.int_on"]}
    return side | {side_label(node): waves[node] for node in WATCHED[4:]}


def rings(folder, name):
    """Ring figures of one state: the main output first, then every side node."""
    figures = {}
    time, waves = measure.read_wrdata(os.path.join(folder, f"stability_{name}_fast.txt"), WATCHED)
    difference = waves["outp"] - waves["outn"]
    figures["early_mv"] = 1e3 * measure.window_levels(time, difference, KICK, FAST["early"], FAST["late"],
                                                      FAST["band_hz"])[0]
    figures["peak_mv"] = 1e3 * measure.window_levels(time, difference, KICK, KICK_RESPONSE, FAST["late"],
                                                     FAST["band_hz"])[0]
    figures["diff"] = measure.ring_db(time, difference, KICK, **FAST)
    for label, wave in side_waves(waves).items():
        figures[label] = measure.ring_db_against(time, wave, KICK, SIDE_REFERENCE, **FAST)

    # below 10 GHz, over a longer window
    if name != "highest":
        return figures
    time, waves = measure.read_wrdata(os.path.join(folder, f"stability_{name}_slow.txt"), WATCHED)
    slow = {"diff": waves["outp"] - waves["outn"]} | side_waves(waves)
    for label, wave in slow.items():
        figures[f"low_{label}"] = measure.ring_db_against(time, wave, KICK, SIDE_REFERENCE, **SLOW)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("stability figure: SIGNOFF_DIR is not set; run it through signoff")
    worst = {}
    try:
        for name in ("highest", "quadrant"):
            figures = rings(folder, name)
            early = figures.pop("early_mv")
            peak = figures.pop("peak_mv")
            print(f"stability figure: {name} peak envelope {peak:.2f} mV, early envelope {early:.3f} mV", file=sys.stderr)
            worst["early_mv"] = min(worst.get("early_mv", 1e9), early)
            worst["peak_mv"] = min(worst.get("peak_mv", 1e9), peak)
            for label, value in figures.items():
                print(f"stability figure: {name} {label} {value:.1f} dB", file=sys.stderr)
                worst[label] = max(worst.get(label, -1e9), value)
    except measure.MeasureError as error:
        raise SystemExit(f"stability figure: {error}")
    early = worst.pop("early_mv")
    peak = worst.pop("peak_mv")
    side = [value for label, value in worst.items() if label != "diff" and not label.startswith("low_")]
    low = [value for label, value in worst.items() if label.startswith("low_")]
    print(f"ring_peak_mv = {peak:.3f}")
    print(f"ring_early_mv = {early:.4f}")
    print(f"ring_diff_db = {worst['diff']:.2f}")
    print(f"ring_side_db = {max(side):.2f}")
    print(f"ring_low_db = {max(low):.2f}")
    print(f"ring_db = {max(worst.values()):.2f}")


if __name__ == "__main__":
    main()
