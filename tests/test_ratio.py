"""Extraction ratio script: the frequency read from a log and the netlist surgery."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import ratio  # noqa: E402


def stage_lines():
    lines = []
    for i in (1, 2, 3, 4):
        out_p, out_n = ("clkp", "clkn") if i == 4 else (f"outp{i}", f"outn{i}")
        lines += [f"XMpair_p{i} {out_n} g s vss sg13_lv_nmos", f"XMpair_n{i} {out_p} g s vss sg13_lv_nmos"]
        for name in ("tail_base", "switch_base", "tail_b0", "switch_b0", "tail_b1", "switch_b1", "switch_load_b0", "switch_load_b1"):
            lines.append(f"XM{name}_{i} a b c d sg13_lv_nmos")
        for side in (out_p, out_n):
            for name in ("diode_base", "load_base", "diode_b0", "load_b0", "diode_b1", "load_b1"):
                lines.append(f"XM{name}_{side} a b c d sg13_lv_pmos")
        if i < 4:
            lines += [f"XMdummy_{out_p} vss {out_p} vss vss sg13_lv_nmos", f"XMdummy_{out_n} vss {out_n} vss vss sg13_lv_nmos"]
    return lines


def netlist(stages):
    other = ["XMpair_replica replica vdd s vss sg13_lv_nmos", "XMdiode_base_replica r r vdd vdd sg13_lv_pmos",
             "XMdiode_b0_vbp v v l vdd sg13_lv_pmos", "cw_outp1 outp1 vss 3f m=1"]
    return "\n".join([".subckt vco vctrl", *stages, *other, ".ends"]) + "\n"


def test_split_takes_the_stage_devices_only():
    stages, rest = ratio.split_vco(netlist(stage_lines()))
    assert len(stages) == 94
    assert "XMpair_replica replica vdd s vss sg13_lv_nmos" in rest
    assert "XMdiode_b0_vbp v v l vdd sg13_lv_pmos" in rest
    assert not any(line.startswith("cw_") for line in rest)


def test_split_fails_on_a_missing_stage_device():
    with pytest.raises(ratio.RatioError):
        ratio.split_vco(netlist(stage_lines()[1:]))


def test_drawn_vco_instantiates_the_ring_inside_vco():
    pex = f".subckt vco_ring {ratio.RING_PORTS}\n.ends\n"
    text = ratio.drawn_vco(netlist(stage_lines()), pex)
    body = text.split(".subckt vco vctrl")[1]
    assert f"xring {ratio.RING_PORTS} vco_ring" in body.split(".ends")[0]
    assert "XMpair_p1" not in text


def test_drawn_vco_reads_continued_port_lines():
    ports = ratio.RING_PORTS.split()
    pex = f".subckt vco_ring {' '.join(ports[:9])}\n+ {' '.join(ports[9:])}\n.ends\n"
    assert "xring" in ratio.drawn_vco(netlist(stage_lines()), pex)


def test_drawn_vco_fails_without_the_ring():
    with pytest.raises(ratio.RatioError):
        ratio.drawn_vco(netlist(stage_lines()), ".subckt other a b\n.ends\n")


def test_bare_vco_keeps_the_stages_and_drops_the_wire_loads():
    text = ratio.bare_vco(netlist(stage_lines()))
    assert "XMpair_p1 outn1 g s vss sg13_lv_nmos" in text
    assert "cw_outp1" not in text


def test_frequency_known_answer():
    assert ratio.frequency("x\nFREQUENCY_MHZ 612.5\ny\n") == pytest.approx(612.5)


@pytest.mark.parametrize("log", ["", "FREQUENCY_MHZ\n", "FREQUENCY_MHZ abc\n", "FREQUENCY_MHZ -3\n",
                                 "FREQUENCY_MHZ 1\nFREQUENCY_MHZ 2\n"])
def test_frequency_fails_on_a_missing_or_garbled_figure(log):
    with pytest.raises(ratio.RatioError):
        ratio.frequency(log)


def test_stages_only_drops_the_ring_cell_wiring_alone():
    pex = (".subckt vco_stage a b\nC0 a b 1f\nM1 a b 0 0 sg13_lv_nmos\n.ends\n"
           f".subckt vco_ring {ratio.RING_PORTS}\nXstage1 outp1 outn1 vco_stage\nC0 outp1 outn1 2f\nc1 outp1 vss 3f\n.ends\n")
    text = ratio.stages_only(pex)
    assert "C0 a b 1f" in text
    assert "C0 outp1 outn1 2f" not in text and "c1 outp1 vss 3f" not in text
    assert "Xstage1 outp1 outn1 vco_stage" in text


def test_stages_only_fails_without_ring_wiring():
    with pytest.raises(ratio.RatioError):
        ratio.stages_only(f".subckt vco_ring {ratio.RING_PORTS}\nXstage1 a b vco_stage\n.ends\n")


def test_window_top_follows_each_corner_supply():
    assert ratio.vs_max("ss") == pytest.approx(0.6498)
    assert ratio.vs_max("ff") == pytest.approx(0.7182)
    assert ratio.vs_max("tt") < ratio.vs_max("ff")


def test_window_top_fails_on_an_unknown_corner():
    with pytest.raises(ratio.RatioError):
        ratio.vs_max("nokit_corner")


def test_search_need_at_ratio_12_is_five_counts_over_the_target():
    assert ratio.TARGET_MHZ * (1 + ratio.SEARCH_MARGIN) == pytest.approx(693.75)
