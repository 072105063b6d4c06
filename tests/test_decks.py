"""Known-answer tests of the generated deck part and the decks' agreement with their scripts"""

import os
import re
import subprocess

import numpy as np
import pytest

from gibrot import compression, decks, measure, stability

BENCHES = os.path.join(decks.ROOT, "benches")


def deck(name):
    with open(os.path.join(BENCHES, name)) as source:
        return source.read()


def test_transistors_of_every_block():
    found = decks.transistors()
    blocks = {block for block, *_ in found}
    assert blocks == {"xbias", "xbuf_i", "xbuf_q", "xvga", "xinterp"}
    # 31 units a VGA, each an input, a signal and a dump device
    assert sum(block == "xvga" for block, *_ in found) == 2 * 31 * 3
    assert all(path.startswith("xbench.xdut.") for _, path, *_ in found)


def test_transistor_nets_follow_the_harness():
    nets = {net for _, _, collector, _, emitter in decks.transistors() for net in (collector, emitter)}
    # the shifter's own nets sit under the harness, and ground keeps its name
    assert "xbench.xdut.vga_i" in nets
    assert "0" in nets
    assert not any(net.startswith("xdut.") for net in nets)


def test_transistor_nets_keep_the_supply_names(tmp_path):
    (tmp_path / "shifter.sp").write_text(".subckt shifter rfin vdd ic0 gnd\nxq vdd rfin gnd npn13G2\n"
                                         "xp ic0 rfin gnd npn13G2\n.ends\n")
    assert [(collector, emitter) for _, _, collector, _, emitter in decks.transistors(str(tmp_path))] == \
        [("vdd", "0"), ("xbench.ic0", "0")]


def test_transistors_refuse_a_folder_without_the_shifter(tmp_path):
    (tmp_path / "buffer.sp").write_text(".subckt buffer in out vdd vb gnd\nxamp out in gnd gnd npn13G2\n.ends\n")
    with pytest.raises(SystemExit):
        decks.transistors(str(tmp_path))


def test_transistors_refuse_a_shifter_without_devices(tmp_path):
    (tmp_path / "shifter.sp").write_text(".subckt shifter rfin gnd\nxload rfin gnd resistor\n.ends\n")
    with pytest.raises(SystemExit):
        decks.transistors(str(tmp_path))


def test_swing_include_names_every_transistor_once():
    text = deck("swing_vce.sp")
    entries = re.findall(r"^let vce_\w+_(\d+g)\[\d+\] = vecmax", text, re.M)
    assert len(entries) == 3 * len(decks.transistors())
    assert {tone: entries.count(tone) for tone in set(entries)} == {tone: len(decks.transistors())
                                                                    for tone in ("80g", "76g", "84g")}
    names = [f"vce_{block}_{tone}_v" for block in ("bias", "buf_i", "buf_q", "interp", "vga")
             for tone in ("80g", "76g", "84g")]
    assert re.findall(r'^echo "(\w+) =', text, re.M) == names + ["vce_max_v"]


def test_swing_runs_the_tones_it_reads():
    text = deck("swing_vce.sp")
    assert re.findall(r"^tran (\S+) (\S+) (\S+)$", text, re.M) == [("0.5p", "2.4n", "1n")]
    windows = re.findall(r"^let window_(\w+) = \(time ge (\S+)\) and \(time le (\S+)\)$", text, re.M)
    assert [(label, float(start), float(stop)) for label, start, stop in windows] == \
        [(decks.tone_label(freq), start, stop) for freq, start, stop in decks.SWING_TONES]


def swing_source():
    """The swing deck's source as a function of time."""
    text = re.sub(r"\n\+", " ", deck("swing.sp"))
    expression = re.search(r"^bsource source 0 v = (.*)$", text, re.M).group(1)
    expression = re.sub(r"\b(min|max)\(", r"np.\1imum(", expression)
    expression = re.sub(r"\b(sin|pi)\b", r"np.\1", expression)
    return lambda time: eval(expression, {"np": np, "time": time})


def test_swing_source_plays_each_tone_settled_before_its_window():
    source = swing_source()
    time = np.arange(0, 2.4e-9, 0.01e-12)
    wave = source(time)
    previous = 0.0
    for freq, start, stop in decks.SWING_TONES:
        # the tone has played at least 0.35 ns before its window and through it, in phase
        for first, last in ((max(previous, start - 0.35e-9), start), (start, stop)):
            assert abs(measure.tone(time, wave, freq, first, last)) == pytest.approx(0.11247, rel=1e-3)
        previous = stop


def test_swing_source_never_steps():
    source = swing_source()
    time = np.arange(0, 2.4e-9, 0.01e-12)
    # at 84 GHz and 0.11247 V a sample moves by at most 0.6 mV
    assert np.max(np.abs(np.diff(source(time)))) < 0.6e-3
    for _, _, stop in decks.SWING_TONES[:-1]:
        assert abs(source(stop + 1e-18) - source(stop - 1e-18)) < 1e-6


def test_swing_windows_must_follow_each_other():
    with pytest.raises(SystemExit):
        decks.swing_vce(((80e9, 1.0e-9, 1.2e-9), (76e9, 1.1e-9, 1.3e-9)), pairs=[("xa", "xa.q", "c", "b", "0")])
    with pytest.raises(SystemExit):
        decks.swing_vce(((80e9, 1.2e-9, 1.0e-9),), pairs=[("xa", "xa.q", "c", "b", "0")])


# Toy nets: a flat level in each window, and a higher one between windows that no figure may read
TOY = """* swing measurement on known levels
bfirst first 0 v = {first}
bsecond second 0 v = {second}
bemitter emitter 0 v = 0.25
rfirst first 0 1k
rsecond second 0 1k
remitter emitter 0 1k
.control
.include {include}
.endc
.end
"""


def levels(in_80g, in_76g, in_84g, between=3.0):
    """A B-source expression at one level in each swing window and another outside them."""
    (_, start_80, stop_80), (_, start_76, stop_76), (_, start_84, stop_84) = decks.SWING_TONES
    return (f"{between} + ({in_80g} - {between}) * (time >= {start_80}) * (time <= {stop_80})"
            f" + ({in_76g} - {between}) * (time >= {start_76}) * (time <= {stop_76})"
            f" + ({in_84g} - {between}) * (time >= {start_84}) * (time <= {stop_84})")


def run_toy(tmp_path, first, second, pairs):
    (tmp_path / "measure.sp").write_text("\n".join(decks.swing_vce(pairs=pairs)) + "\n")
    (tmp_path / "toy.sp").write_text(TOY.format(first=first, second=second, include=tmp_path / "measure.sp"))
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))


PAIRS = [("xone", "xone.q1", "first", "b", "emitter"), ("xone", "xone.q2", "second", "b", "0"),
         ("xtwo", "xtwo.q1", "second", "b", "emitter")]


@pytest.mark.parametrize("high, low", [("first", "second"), ("second", "first")])
def test_swing_measurement_reads_each_window(tmp_path, high, low):
    print(f"swing measurement: {high} net at the higher levels")
    nets = {high: (1.1, 1.7, 1.2), low: (1.3, 1.0, 1.4)}
    figures = run_toy(tmp_path, levels(*nets["first"]), levels(*nets["second"]), PAIRS)

    # each block takes its largest device window by window, never the level between windows
    for index, tone in enumerate(("80g", "76g", "84g")):
        one = max(nets["first"][index] - 0.25, nets["second"][index])
        two = nets["second"][index] - 0.25
        assert float(figures[f"vce_one_{tone}_v"]) == pytest.approx(one, abs=1e-6)
        assert float(figures[f"vce_two_{tone}_v"]) == pytest.approx(two, abs=1e-6)
    worst = max(max(first - 0.25, second) for first, second in zip(nets["first"], nets["second"]))
    assert float(figures["vce_max_v"]) == pytest.approx(worst, abs=1e-6)


def test_swing_measurement_fails_a_net_that_is_missing(tmp_path):
    pairs = PAIRS + [("xtwo", "xtwo.q2", "absent", "b", "0")]
    figures = run_toy(tmp_path, levels(1.1, 1.2, 1.3), levels(1.0, 1.0, 1.0), pairs)
    assert float(figures["vce_one_80g_v"]) == pytest.approx(1.0, abs=1e-6)
    assert float(figures["vce_two_80g_v"]) >= decks.UNREAD_V
    assert float(figures["vce_max_v"]) >= decks.UNREAD_V


def test_compression_deck_steps_as_its_script_reads_them():
    text = deck("compression.sp")
    envelope = re.search(r"pwl\(time, 0, 0,(.*?)\)\s*\*", text, re.S).group(1).replace("+", " ")
    pairs = re.findall(r"([\d.]+)n, \{emf\((-?\d+)\)\}", envelope)
    ends = [float(time) * 1e-9 for time, _ in pairs[1::2]]
    levels = [float(dbm) for _, dbm in pairs[0::2]]
    assert levels == list(compression.COMPRESSION_DBM)
    assert ends == pytest.approx(compression.STEP_TIME * np.arange(1, len(levels) + 1))


def test_stability_deck_writes_the_watched_nodes_in_order():
    written = re.findall(r"^wrdata (\S+) (.*)$", deck("stability.sp"), re.M)
    assert [name for name, _ in written] == ["stability_highest_fast.txt", "stability_quadrant_fast.txt",
                                             "stability_highest_slow.txt"]
    for _, probes in written:
        assert probes.split() == [f"v({node})" for node in stability.WATCHED]
    kick = re.search(r"^vsource source 0 pwl\(0 0 (\S+)p 0", deck("stability.sp"), re.M).group(1)
    assert float(kick) * 1e-12 == pytest.approx(stability.KICK)


def test_stability_kick_reaches_the_pin_through_the_network():
    lines = [line.split() for line in deck("stability.sp").split(".control")[0].splitlines()]
    elements = [words for words in lines if words and words[0][0].lower() in "vbilrx" and not words[0] == "xbench"]
    # the supply source sits behind the line, and nothing ideal drives the pin
    supply = next(words for words in elements if words[0] == "vsupply")
    assert supply[1] != "vdd" and "pwl" in supply[3]
    drivers = [words[0] for words in elements if "vdd" in words[1:3] and words[0][0] in "vb"]
    assert drivers == []
    assert [words[0] for words in elements if words[0][0] == "l" and "vdd" in words[1:3]] == ["lbond"]
    assert "vdd" in stability.WATCHED
