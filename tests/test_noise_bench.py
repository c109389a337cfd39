import numpy as np
import pytest

from benches import noise

CELL = """
.subckt vco_cell VDD VSS INP INN OUTP OUTN VSP VSN B[2] B[1] B[0]
NPS1 pmid VSP VDD VDD pmos_lvt l=20n nfin=26
NPS2 top VSP pmid VDD pmos_lvt l=20n nfin=26
NNS1 nmid VSN VSS VSS nmos_lvt l=20n nfin=20
NNS2 bot VSN nmid VSS nmos_lvt l=20n nfin=20
NPA OUTP INP top VDD pmos_lvt l=20n nfin=9
NNA OUTP INP bot VSS nmos_lvt l=20n nfin=8
NSW0P x0p B[0] VSS VSS nmos_lvt l=20n nfin=1
C0P OUTP x0p 1f
.ends
"""


def test_ring_nets_start_at_the_stage_that_drives_ckp():
    stages = noise.ring_nets()
    assert len(stages) == noise.STAGES
    name, nets = stages[0]
    assert (nets["OUTP"], nets["OUTN"]) == ("CKP", "CKN")
    # every stage's input pair is the previous stage's output pair
    for (_, before), (_, after) in zip(stages[-1:] + stages[:-1], stages):
        assert {after["INP"], after["INN"]} == {before["OUTP"], before["OUTN"]}
    assert name.startswith("xring.")


def test_cell_devices_reads_transistors_only():
    devices = noise.cell_devices(CELL, "vco_cell")
    assert [device[0] for device in devices] == ["nps1", "nps2", "nns1", "nns2", "npa", "nna", "nsw0p"]
    assert devices[4][1:5] == ("OUTP", "INP", "top", "VDD")
    with pytest.raises(noise.NoiseError):
        noise.cell_devices(CELL, "vco_bias")


def test_effective_isf_signs_and_stacks():
    devices = noise.cell_devices(CELL, "vco_cell")
    ramp = np.linspace(0.0, 1.0, 4)
    nodes = {"OUTP": ramp, "OUTN": 2 * ramp, "top": np.full(4, 3.0), "bot": np.full(4, -1.0),
             "VDD": np.zeros(4), "VSS": np.zeros(4)}
    effective = noise.effective_isf(devices, nodes)
    # a noise current leaves the drain node and enters the source node
    assert effective["npa"] == pytest.approx(3.0 - ramp)
    assert effective["nna"] == pytest.approx(-1.0 - ramp)
    # both devices of a stack reach the ring through the node that it feeds
    assert effective["nps1"] == pytest.approx(effective["nps2"])
    assert effective["nps2"] == pytest.approx(np.full(4, 3.0))
    assert effective["nns1"] == pytest.approx(np.full(4, -1.0))
    assert "nsw0p" not in effective
    assert noise.is_stack(devices[0]) and noise.is_stack(devices[1]) and not noise.is_stack(devices[4])


def test_kick_plan_steps_every_sweep_back_by_its_share_of_the_cover():
    period = 250e-12
    kicks, labels, stop = noise.kick_plan(period, noise.ring_nets())
    assert len(kicks) == noise.RING_KICKS + 2 * noise.RAIL_KICKS <= 50
    assert labels.count("ring") == noise.RING_KICKS
    ring = np.array([time for (time, _, _), label in zip(kicks, labels) if label == "ring"])
    assert np.diff(ring) / period == pytest.approx(1 - noise.SPANS["ring"] / noise.RING_KICKS)
    top = np.array([time for (time, _, _), label in zip(kicks, labels) if label == "top"])
    assert np.diff(top) / period == pytest.approx(1 - noise.SPANS["top"] / noise.RAIL_KICKS)
    assert kicks[0][0] == noise.FIRST_KICK and {kick[1] for kick in kicks[:noise.RING_KICKS]} == {"CKP"}
    assert stop == pytest.approx(kicks[-1][0] + noise.TAIL * period)


def test_bias_levels_need_every_port():
    lines = ".ic v(vbn)=0.258\n.ic v(vbc)=0.4408\n.ic v(vpre)=0.35\n.ic v(xcgm.nb)=0.02\n"
    assert noise.bias_levels(lines) == {"vbn": 0.258, "vbc": 0.4408, "vpre": 0.35}
    with pytest.raises(noise.NoiseError):
        noise.bias_levels(lines.replace("vbc", "vbx"))


def bent(band, vctrl):
    # ln f bends like the slow corner's band 0: about 1.1 /V at 0.25 V and 0.8 /V at 0.45 V
    return 3.8e9 / 1.3 ** band * np.exp(1.1 * (vctrl - 0.25) - 0.75 * (vctrl - 0.25) ** 2)


class Corner:
    process, name = "tt", "tt_test"


def test_operating_point_finds_the_target_on_a_bent_curve(monkeypatch):
    calls = []
    monkeypatch.setattr(noise, "probe", lambda corner, band, vctrl, lines, name: calls.append(vctrl) or bent(
        band - 2, vctrl))
    band, vctrl, kvco = noise.operating_point(Corner, "")
    assert band == 2 and len(calls) == 3
    assert bent(0, vctrl) == pytest.approx(4.0e9, rel=1e-3)
    exact = vctrl
    assert kvco == pytest.approx(4.0e9 * (1.1 - 1.5 * (exact - 0.25)), rel=0.02)


def test_operating_point_steps_to_the_band_that_holds_the_target(monkeypatch):
    calls = []
    monkeypatch.setattr(noise, "probe", lambda corner, band, vctrl, lines, name: calls.append(band) or bent(
        band, vctrl))
    band, vctrl, _ = noise.operating_point(Corner, "")
    # bands 2 and 1 reach 4.0 GHz only above 0.5 V, band 0 near 0.3 V
    assert calls == [2, 2, 1, 1, 0, 0, 0] and band == 0
    assert bent(0, vctrl) == pytest.approx(4.0e9, rel=1e-3)
    monkeypatch.setattr(noise, "probe", lambda corner, band, vctrl, lines, name: 9e9 * np.exp(vctrl))
    with pytest.raises(noise.NoiseError):
        noise.operating_point(Corner, "")
    monkeypatch.setattr(noise, "probe", lambda corner, band, vctrl, lines, name: 4.4e9 - vctrl * 1e9)
    with pytest.raises(noise.NoiseError):
        noise.operating_point(Corner, "")


def test_node_isf_uses_the_stage_symmetry():
    ring = (np.arange(20) / 20, np.sin(2 * np.pi * np.arange(20) / 20) + 0.1)
    folded = np.arange(12) / 12
    sensitivity = {"ring": ring, "top": (folded, np.cos(2 * np.pi * folded)), "bot": (folded, -folded)}
    nodes = noise.node_isf(sensitivity)
    half = noise.INSTANTS // 2
    assert nodes["OUTN"] == pytest.approx(np.roll(nodes["OUTP"], -half))
    assert nodes["top"][:half] == pytest.approx(nodes["top"][half:])
    # the top node's samples span half a cycle, so its cosine has two periods a cycle
    assert nodes["top"][[0, noise.INSTANTS // 4, half]] == pytest.approx([1.0, -1.0, 1.0], abs=0.02)
    assert not np.any(nodes["VDD"]) and not np.any(nodes["VSS"])


BIAS = """NS1 xs ph1 ct VSS nmos_lvt l=20n nfin=4
NS2 ct ph2 VSS VSS nmos_lvt l=20n nfin=4
CS ct VSS {150f *cscale}
CW16 ct VSS {cwire*cscale}
CX xs VSS {0.5p *cscale}
NSR xs enb VSS VSS nmos_lvt l=20n nfin=2
NT3 x2 ph1 c2 VSS nmos_lvt l=20n nfin=8
NPT3 c2 ph1b x2 VDD pmos_lvt l=20n nfin=8
NT4 c2 ph2 VSS VSS nmos_lvt l=20n nfin=4
CS2 c2 VSS {37.2f *cscale}
NQR acc enb VSS VSS nmos_lvt l=20n nfin=2
NQN1 cq ph1 acc VSS nmos_lvt l=20n nfin=1
CQA acc VSS {140f *cscale}
"""


def test_switched_capacitors_become_their_resistors():
    body, removed = noise.switched_resistors(BIAS)
    assert sorted(removed) == ["c2", "ct"]
    lines = body.splitlines()
    assert "rscct VSS xs {1/(fref*((150f *cscale)+(cwire*cscale)))}" in lines
    assert "rscc2 VSS x2 {1/(fref*((37.2f *cscale)))}" in lines
    # the switches and capacitors of a switched node go, every other line stays
    for gone in ("NS1", "NS2", "CS ", "CW16", "NT3", "NPT3", "NT4", "CS2"):
        assert not any(line.startswith(gone) for line in lines)
    for kept in ("CX", "NSR", "NQR", "NQN1", "CQA"):
        assert any(line.startswith(kept) for line in lines)


def test_an_inverter_on_a_clock_phase_stays():
    inverter = ("NC5N ph1b ph1 VSS VSS nmos_lvt l=20n nfin=2\n"
                "NC5P ph1b ph1 VDD VDD pmos_lvt l=20n nfin=2\n"
                "CW4 ph1b VSS {cwire*cscale}\n")
    body, removed = noise.switched_resistors(inverter + BIAS)
    assert sorted(removed) == ["c2", "ct"]
    lines = body.splitlines()
    for kept in ("NC5N", "NC5P", "CW4"):
        assert any(line.startswith(kept) for line in lines)
    assert not any("ph1b" in line and line.startswith("rsc") for line in lines)


def test_switched_capacitors_need_their_clocks_and_two_ends():
    with pytest.raises(noise.NoiseError):
        noise.switched_resistors(BIAS.replace("ph", "clk"))
    with pytest.raises(noise.NoiseError):
        noise.switched_resistors(BIAS + "NS3 ct ph1 other VSS nmos_lvt l=20n nfin=1\n")


BUFFER = """XI1 VSS VDD INP inb INVx1_ASAP7_75t_L
XI2 VSS VDD INN ina INVx1_ASAP7_75t_L
XL1 VSS VDD inb ina INVxp33_ASAP7_75t_L
XL2 VSS VDD ina inb INVxp33_ASAP7_75t_L
XT1 VSS VDD inb mid INVx1_ASAP7_75t_L
XT2 VSS VDD ina spare INVx1_ASAP7_75t_L
XT3 VSS VDD mid OUT INVx4_ASAP7_75t_L
CW1 inb VSS {cwire*cscale}
"""


def test_buffer_directions_follow_the_inversions_to_out():
    cells = noise.buffer_cells(BUFFER)
    assert len(cells) == 7 and cells[0] == ("xi1", "INP", "inb", "INVx1_ASAP7_75t_L")
    assert noise.buffer_directions(cells) == {"OUT": 1, "mid": -1, "inb": 1, "ina": -1}
    with pytest.raises(noise.NoiseError):
        noise.buffer_directions(noise.buffer_cells(BUFFER.replace("mid OUT", "mid out2")))
    with pytest.raises(noise.NoiseError):
        noise.buffer_cells("XT3 VSS VDD mid OUT extra INVx4_ASAP7_75t_L\n")


class Held:
    def __init__(self, **values):
        self.values = values


def test_held_bias_must_land_on_the_settled_one():
    settled = {"vbn": 0.2581, "vbc": 0.4408}
    assert noise.held_levels(Held(vbnheld=0.2590, vbcheld=0.4412), settled) == pytest.approx(
        {"vbn": 0.2590, "vbc": 0.4412})
    for values in ({"vbnheld": 0.2581}, {"vbnheld": 0.2781, "vbcheld": 0.4408},
                   {"vbnheld": 0.2581, "vbcheld": 0.4208}):
        with pytest.raises(noise.NoiseError):
            noise.held_levels(Held(**values), settled)


class NetlistCorner:
    def __init__(self, path):
        self.netlist = path


SETTLED = """.ic v(vbn)=0.2581
.ic v(xcgm.x2)=0.3695
.ic v(xcgm.acc)=0.700021
.ic v(xcgm.accb)=9.55e-07
.ic v(xcgm.fast)=1.05e-06
.ic v(xcgm.fastb)=0.699998
"""


def test_held_bias_nodesets_the_fast_start_latch_alone(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cgm_bias VDD VSS REF EN VBN VBP VBC VPRE\n" + BIAS + ".ends\n")
    text, removed = noise.held_bias(NetlistCorner(netlist), SETTLED)
    nodesets = [line for line in text.splitlines() if line.startswith(".nodeset")]
    assert sorted(nodesets) == [".nodeset v(xcgm.acc)=0.700021", ".nodeset v(xcgm.accb)=9.55e-07",
                                ".nodeset v(xcgm.fast)=1.05e-06", ".nodeset v(xcgm.fastb)=0.699998"]
    assert sorted(removed) == ["c2", "ct"]
    with pytest.raises(noise.NoiseError):
        noise.held_bias(NetlistCorner(netlist), SETTLED.replace("xcgm.fastb", "xcgm.other"))


def edge(t, start, slope, vdd, rising):
    ramp = np.clip((t - start) * slope, 0, vdd)
    return ramp if rising else vdd - ramp


def test_buffer_edges_read_each_node_before_out_rises():
    netlist = ".subckt fo4_buf VDD VSS INP INN OUT\n" + BUFFER + ".ends\n"
    vdd, t = 0.7, np.linspace(0, 1e-9, 100001)
    # CKP falls at 0.6 ns; inb rises, mid falls and OUT rises 10 ps apart, each over 14 ps (10 to 90 %)
    run = {"time": t, "v(CKP)": edge(t, 0.6e-9, 5e10, vdd, False), "v(CKN)": edge(t, 0.6e-9, 5e10, vdd, True),
           "v(xbufo.inb)": edge(t, 0.61e-9, 5e10, vdd, True), "v(xbufo.ina)": edge(t, 0.61e-9, 5e10, vdd, False),
           "v(xbufo.mid)": edge(t, 0.62e-9, 5e10, vdd, False), "v(CKOUT)": edge(t, 0.63e-9, 5e10, vdd, True)}
    found = noise.buffer_edges(run, netlist, 0.5e-9, 0.25e-9, vdd)
    assert set(found) == {"OUT", "mid", "inb", "ina"}
    assert found["OUT"]["time"] == pytest.approx(0.63e-9 + 7e-12, abs=1e-14)
    # from 10 % of the swing to half of it at 50 V/ns
    assert found["mid"]["window"] == pytest.approx(0.4 * vdd / 5e10, rel=1e-3)
    drivers = {instance: level for instance, _, level in found["inb"]["drivers"]}
    assert drivers["xi1"] == pytest.approx(float(np.interp(found["inb"]["time"], t, run["v(CKP)"])))
    assert drivers["xl2"] == pytest.approx(float(np.interp(found["inb"]["time"], t, run["v(xbufo.ina)"])))
    assert set(drivers) == {"xi1", "xl2"}
    # an edge that never comes fails
    run["v(xbufo.mid)"] = np.full(t.size, vdd)
    with pytest.raises(noise.NoiseError):
        noise.buffer_edges(run, netlist, 0.5e-9, 0.25e-9, vdd)
