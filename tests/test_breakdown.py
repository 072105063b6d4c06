"""Known-answer tests of the noise breakdown"""

import pytest

from gibrot import breakdown

NETLIST = """* extracted blocks
.subckt interp ip in qp qn outp outn sia sib sqa sqb vb vdd gnd
X0 sqa vdd gnd rppd l=13.35u w=1u
X1 sqa gnd cap_cmim l=11.3u
+ w=11.3u
X14 outn outp gnd rppd l=1.25u w=4u
Xi_pos i_col_p ip gnd gnd npn13g2 nx=2
Rfloat0 net_1 0 1e15
.ends interp
.subckt vga_pair ini inq outi outq vdd gnd
X3 vdd si0 gnd rppd l=13.35u w=1u
X4 si0 gnd cap_cmim l=9.5u w=9.5u
X5 outi vdd gnd npn13g2 nx=1
X6 gnd gnd gnd gnd npn13g2 nx=1
.ends vga_pair
"""


@pytest.fixture
def connections():
    return breakdown.instances(NETLIST)


def test_instances_read_nodes_and_model(connections):
    assert connections["interp"]["x14"] == ["outn", "outp", "gnd", "rppd"]
    assert connections["interp"]["x1"] == ["sqa", "gnd", "cap_cmim"]
    assert connections["vga_pair"]["x3"][-1] == "rppd"


def test_device_totals_leave_out_parts():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_q.xdut.xbuf_i.xamp.qnpn13g2", "onoise_q.xdut.xbuf_i.xamp.qnpn13g2_rb",
             "onoise_q.xdut.xbuf_i.xamp.qnpn13g2_ic",
             "onoise_n.xdut.xbuf_i.xsupply_feed.nr1", "onoise_n.xdut.xbuf_i.xsupply_feed.nr1_body thermal noise",
             "onoise_rl_ic0", "onoise_rl_ic0_thermal"]
    assert breakdown.device_totals(names) == ["onoise_n.xdut.xbuf_i.xsupply_feed.nr1",
                                              "onoise_q.xdut.xbuf_i.xamp.qnpn13g2", "onoise_rl_ic0"]


def test_device_totals_need_devices():
    with pytest.raises(breakdown.BreakdownError):
        breakdown.device_totals(["frequency", "onoise_spectrum"])


@pytest.mark.parametrize("name, expected", [
    ("onoise_q.xdut.xbuf_i.xamp.qnpn13g2", "buffer I gain device"),
    ("onoise_r.xdut.xbuf_q.xload.rloss", "buffer Q coil, feeds and caps"),
    ("onoise_n.xdut.xhybrid.xterminate.nr1", "hybrid"),
    ("onoise_r.xdut.xtrim_q.xbypass0.r1", "varactor banks"),
    ("onoise_q.xdut.xbias.xwidlar_a.qnpn13g2", "bias"),
    ("onoise_n.xdut.xsel_i.xsink.nsg13_hv_nmos", "bit drivers"),
    ("onoise_r.xdut.xvgat_i.rpri", "coils, transformers and drawn wires"),
    ("onoise_r.xdut.xwire_outi.rloss", "coils, transformers and drawn wires"),
    ("onoise_r.xdut.xoutt.rpa", "coils, transformers and drawn wires"),
    ("onoise_n.xdut.xvga_feed_q.nr1", "VGA primary supplies"),
    ("onoise_q.xdut.xvga.xinput_i4_3.qnpn13g2", "VGA input devices"),
    ("onoise_q.xdut.xvga.xsignal_q0_0.qnpn13g2", "VGA signal devices"),
    ("onoise_q.xdut.xvga.xdump_i2_1.qnpn13g2", "VGA dump devices"),
    ("onoise_r.xdut.xvga.xdump_decouple_i.r1", "VGA bypass caps"),
    ("onoise_n.xdut.xvga.xpullup_si0.nr1", "VGA feed resistors"),
    ("onoise_n.xdut.xvga.x3.nr1", "VGA feed resistors"),
    ("onoise_r.xdut.xvga.x4.r1", "VGA bypass caps"),
    ("onoise_q.xdut.xvga.x6.qnpn13g2", "VGA dummy devices"),
    ("onoise_q.xdut.xinterp.xq_bn.qnpn13g2", "interpolator quads"),
    ("onoise_q.xdut.xinterp.xi_pos.qnpn13g2", "interpolator pairs"),
    ("onoise_n.xdut.xinterp.xdamp.nr1", "interpolator damping"),
    ("onoise_n.xdut.xinterp.x14.nr1", "interpolator damping"),
    ("onoise_n.xdut.xinterp.x0.nr1", "interpolator pull-ups and caps"),
    ("onoise_r.xdut.xinterp.rfloat0", "floating-net ties of the extraction"),
    ("onoise_q.xload.xgm_p.qnpn13g2", "mixer transconductor load"),
    ("onoise_rl_qneg", "bench parts"),
    ("onoise_n.xprobe.nr1", "bench parts"),
])
def test_block_of_each_device(name, expected, connections):
    assert breakdown.block(name, connections) == expected


@pytest.mark.parametrize("name", [
    "onoise_q.xdut.xmystery.qnpn13g2",
    "onoise_q.xdut.xvga.xspare_i0.qnpn13g2",
    "onoise_n.xdut.xinterp.x99.nr1",
    "onoise_n.xdut.xvga.x5.nr1",
    "onoise_r.rstray",
    "inoise_spectrum",
])
def test_unknown_device_fails(name, connections):
    with pytest.raises(breakdown.BreakdownError):
        breakdown.block(name, connections)


def test_shares_known_answer(connections):
    # 3, 2, 1.5 and 1 nV add up in power to 16.25 nV^2
    densities = {"onoise_q.xdut.xvga.xsignal_i4_0.qnpn13g2": 3e-9,
                 "onoise_q.xdut.xbuf_i.xamp.qnpn13g2": 2e-9,
                 "onoise_q.xdut.xbuf_i.xcascode.qnpn13g2": 1.5e-9,
                 "onoise_n.xdut.xinterp.x14.nr1": 1e-9}
    ranked = breakdown.shares(densities, 16.25 ** 0.5 * 1e-9, connections)
    assert [group for group, _ in ranked] == ["VGA signal devices", "buffer I gain device", "buffer I cascode",
                                              "interpolator damping"]
    assert [share for _, share in ranked] == pytest.approx([100 * 9 / 16.25, 100 * 4 / 16.25,
                                                            100 * 2.25 / 16.25, 100 / 16.25], rel=1e-9)


def test_shares_rank_in_either_order(connections):
    small, large = "onoise_q.xdut.xbuf_q.xamp.qnpn13g2", "onoise_q.xdut.xhybrid.xwinding.rpri"
    for densities in ({small: 1e-9, large: 2e-9}, {large: 2e-9, small: 1e-9}):
        ranked = breakdown.shares(densities, 5 ** 0.5 * 1e-9, connections)
        assert ranked[0] == ("hybrid", pytest.approx(80.0))
        assert ranked[1] == ("buffer Q gain device", pytest.approx(20.0))


def test_shares_that_do_not_add_up_fail(connections):
    densities = {"onoise_q.xdut.xbuf_i.xamp.qnpn13g2": 3e-9, "onoise_q.xdut.xbuf_q.xamp.qnpn13g2": 4e-9}
    breakdown.shares(densities, 5.002e-9, connections)
    # a total of the amplitudes, not of the powers
    with pytest.raises(breakdown.BreakdownError):
        breakdown.shares(densities, 7e-9, connections)
    with pytest.raises(breakdown.BreakdownError):
        breakdown.shares(densities, 5.01e-9, connections)


def test_garbled_input_fails(connections):
    with pytest.raises(breakdown.BreakdownError):
        breakdown.shares({}, 1e-9, connections)
    with pytest.raises(breakdown.BreakdownError):
        breakdown.shares({"onoise_q.xdut.xbuf_i.xamp.qnpn13g2": float("nan")}, 1e-9, connections)
    with pytest.raises(breakdown.BreakdownError):
        breakdown.shares({"onoise_q.xdut.xbuf_i.xamp.qnpn13g2": 1e-9}, 0.0, connections)
    with pytest.raises(breakdown.BreakdownError):
        breakdown.block("onoise_n.xdut.xinterp.x14.nr1", {})


def test_table_lists_every_block():
    text = breakdown.table([("VGA signal devices", 60.0), ("buffer I", 40.0)], "test")
    lines = text.splitlines()
    assert lines[0] == "# test"
    assert lines[2].split()[-1] == "60.00" and lines[3].split()[-1] == "40.00"
