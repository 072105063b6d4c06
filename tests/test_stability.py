"""Known-answer tests of the stability figure"""

import numpy as np
import pytest

from gibrot import stability


def write_record(path, stop, step, rings=(), nodes=None):
    """Write an ngspice wrdata record of the watched nodes, quiet but for the outputs and the nodes in rings.

    The outputs ring down at 30 GHz from 50 mV a side. rings maps a node to its growth rate in 1/s.
    """
    nodes = stability.WATCHED if nodes is None else nodes
    time = np.arange(0, stop, step)
    after = np.clip(time - stability.KICK, 0, None)
    waves = {node: 1e-6 * np.sin(2 * np.pi * 20e9 * time) for node in nodes}
    ring = 0.05 * np.exp(-3e9 * after) * np.sin(2 * np.pi * 30e9 * after)
    waves["outp"], waves["outn"] = 0.9 + ring, 0.9 - ring
    for node, rate in dict(rings).items():
        waves[node] = 1.8 + 1e-3 * np.exp(rate * after) * np.sin(2 * np.pi * 30e9 * after)
    header = " ".join(f"time v({node})" for node in nodes)
    columns = np.column_stack([column for node in nodes for column in (time, waves[node])])
    np.savetxt(path, columns, header=header, comments="")


def write_run(folder, rings=(), nodes=None):
    for name in ("highest", "quadrant"):
        write_record(folder / f"stability_{name}_fast.txt", 2.1e-9, 0.5e-12, rings, nodes)
    write_record(folder / "stability_highest_slow.txt", 20.1e-9, 5e-12, (), nodes)


def printed(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


def test_every_watched_node_has_its_own_label():
    labels = [stability.side_label(node) for node in stability.WATCHED[4:]]
    assert len(set(labels)) == len(labels)
    assert {"vdd", "xbuf_i_supply", "xbuf_q_supply", "vga_supply_i", "vga_supply_q"} <= set(labels)


@pytest.mark.parametrize("growing, quiet", [("xbench.xdut.xbuf_i.supply", "xbench.xdut.xbuf_q.supply"),
                                            ("xbench.xdut.xbuf_q.supply", "xbench.xdut.xbuf_i.supply")])
def test_a_ringing_buffer_supply_shows_on_its_own(tmp_path, growing, quiet):
    print(f"stability test: {stability.side_label(growing)} growing")
    write_run(tmp_path, {growing: 1e9})
    figures = stability.rings(str(tmp_path), "highest")
    assert figures[stability.side_label(growing)] > 10
    assert figures[stability.side_label(quiet)] < -40
    # the outputs decay at 3/ns: about -47 dB from the early to the late window
    assert figures["diff"] == pytest.approx(20 * np.log10(np.exp(-3e9 * 1.6e-9)), abs=6)


def test_a_ringing_supply_pin_fails_the_side_figure(tmp_path, monkeypatch, capsys):
    print("stability test: vdd pin growing")
    write_run(tmp_path, {"vdd": 1e9})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stability.main()
    figures = printed(capsys.readouterr().out)
    assert float(figures["ring_diff_db"]) < -40
    assert float(figures["ring_side_db"]) > 10
    assert float(figures["ring_db"]) == pytest.approx(float(figures["ring_side_db"]))
    assert float(figures["ring_low_db"]) < -40


def test_quiet_run_passes(tmp_path, monkeypatch, capsys):
    print("stability test: quiet run")
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stability.main()
    figures = printed(capsys.readouterr().out)
    assert float(figures["ring_db"]) < -40
    assert float(figures["ring_early_mv"]) > 1


def test_record_without_the_supply_nodes_fails(tmp_path, monkeypatch):
    print("stability test: record of the earlier watched nodes")
    write_run(tmp_path, nodes=stability.WATCHED[:10])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        stability.main()


def test_missing_record_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    (tmp_path / "stability_highest_slow.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        stability.main()
