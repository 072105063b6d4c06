"""Known-answer tests of the generated deck part and the decks' agreement with their scripts"""

import os
import re

import numpy as np
import pytest

from gibrot import compression, decks, stability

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
    assert len(re.findall(r"^let vce_\w+\[\d+\] = vecmax", text, re.M)) == len(decks.transistors())
    assert re.findall(r'^echo "(\w+) =', text, re.M) == ["vce_bias_v", "vce_buf_i_v", "vce_buf_q_v",
                                                          "vce_interp_v", "vce_vga_v", "vce_max_v"]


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
