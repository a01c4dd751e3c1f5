"""vbp's share of the ring's gain: netlist surgery, stage loads and the sensitivity measures."""

import numpy as np
import pytest

from model import spice, vbpshare
from model.blocks import PROPORTIONAL


# Netlists

def stage_lines():
    lines = []
    for i in (1, 2, 3, 4):
        out_p, out_n = ("clkp", "clkn") if i == 4 else (f"outp{i}", f"outn{i}")
        lines += [f"XMpair_p{i} {out_n} g{i} source{i} vss sg13_lv_nmos",
                  f"XMpair_n{i} {out_p} h{i} source{i} vss sg13_lv_nmos"]
        for name in ("tail_base", "switch_base", "tail_b0", "switch_b0", "tail_b1", "switch_b1",
                     "switch_load_b0", "switch_load_b1"):
            lines.append(f"XM{name}_{i} source{i} vbn vss vss sg13_lv_nmos")
        for side in (out_p, out_n):
            for name in ("diode_base", "load_base", "diode_b0", "load_b0", "diode_b1", "load_b1"):
                lines.append(f"XM{name}_{side} {side} vbp vdd vdd sg13_lv_pmos")
        if i < 4:
            lines += [f"XMdummy_{out_p} vss {out_p} vss vss sg13_lv_nmos",
                      f"XMdummy_{out_n} vss {out_n} vss vss sg13_lv_nmos"]
    return lines


def vco_netlist(stages, ends=".ends vco"):
    other = ["XMpair_replica replica vdd source_replica vss sg13_lv_nmos",
             "XMdiode_base_vbp vbp vbp vdd vdd sg13_lv_pmos",
             "XMmirror_n_out vbn mirror_n vss vss sg13_lv_nmos",
             "cw_source1 source1 vss 1f m=1", "cw_clkp clkp vss 3f m=1", "cw_vbp vbp vss 3f m=1"]
    return "\n".join([".subckt pfd ref fb", "XM1 a b c d sg13_lv_nmos", ".ends pfd",
                      ".subckt vco vctrl band0 band1 en clkp clkn vbp vbn vdd vss",
                      "*.PININFO vctrl:I clkp:O", *stages, *other, ends]) + "\n"


@pytest.mark.parametrize("ends", [".ends", ".ends vco"])
def test_vco_bias_takes_out_the_stages_and_their_wire_loads(ends):
    text = vbpshare.vco_bias(vco_netlist(stage_lines(), ends))
    lines = text.splitlines()
    assert lines[0] == ".subckt vco_bias vctrl band0 band1 en vbp vbn vdd vss"
    assert lines[-1] == ".ends vco_bias"
    assert "XMpair_replica replica vdd source_replica vss sg13_lv_nmos" in lines
    assert "cw_vbp vbp vss 3f m=1" in lines
    assert not any(line.startswith(("XMpair_p", "XMload_base", "cw_source1", "cw_clkp", "*")) for line in lines)
    assert "XM1 a b c d" not in text


def test_vco_bias_fails_on_a_missing_stage_device():
    with pytest.raises(vbpshare.ShareError):
        vbpshare.vco_bias(vco_netlist(stage_lines()[1:]))


@pytest.mark.parametrize("text", ["", ".subckt vco vctrl band0 band1 en clkp clkn vbp vbn vdd vss\n",
                                  ".subckt vco vctrl clkp vdd vss\n.ends\n"])
def test_vco_bias_fails_without_a_whole_vco(text):
    with pytest.raises(vbpshare.ShareError):
        vbpshare.vco_bias(text)


# Stage loads

def admittance_table(stage, base=0.5e-12, conductance=1e-3):
    frequency = vbpshare.LOAD_HZ * np.array([0.1, 1.0, 10.0])
    table = {"time": frequency}
    for node, extra in (("vbp", stage), ("vbn", 2 * stage)):
        for variant, capacitance in (("full", base + extra), ("bias", base)):
            impedance = 1 / (conductance + 2j * np.pi * frequency * capacitance)
            table[f"{node}_{variant}_real"] = impedance.real
            table[f"{node}_{variant}_imag"] = impedance.imag
    return table


def test_stage_loads_known_answer():
    loads = vbpshare.stage_loads(admittance_table(0.23e-12))
    assert loads["vbp"] == pytest.approx(0.23e-12, rel=1e-9)
    assert loads["vbn"] == pytest.approx(0.46e-12, rel=1e-9)


def test_stage_loads_fail_on_a_negative_load():
    with pytest.raises(vbpshare.ShareError):
        vbpshare.stage_loads(admittance_table(-0.1e-12))


def test_stage_loads_fail_without_the_frequency():
    with pytest.raises(vbpshare.ShareError):
        vbpshare.stage_loads(admittance_table(0.23e-12), at_hz=3e6)


# Ring against vbp

def sensitivity(vctrl_low=613e6, vctrl_high=589e6, vbp_low=609e6, vbp_high=592e6):
    return {"vctrl_low": vctrl_low, "vctrl_high": vctrl_high, "vbp_low": vbp_low, "vbp_high": vbp_high}


def test_vbp_ratio_known_answer():
    assert vbpshare.vbp_ratio(sensitivity()) == pytest.approx(17 / 24, rel=1e-12)


@pytest.mark.parametrize("changes", [{"vbp_low": 592e6, "vbp_high": 609e6}, {"vctrl_low": 589e6, "vctrl_high": 613e6},
                                     {"vbp_low": 650e6, "vbp_high": 550e6}, {"vbp_low": 600e6, "vbp_high": 599e6}])
def test_vbp_ratio_fails_on_a_wrong_sign_or_size(changes):
    with pytest.raises(vbpshare.ShareError):
        vbpshare.vbp_ratio(sensitivity(**changes))


@pytest.mark.parametrize("changes", [{"vbp_low": None}, {"vctrl_high": np.nan}, {"vbp_high": 0.0}])
def test_vbp_ratio_fails_on_a_missing_frequency(changes):
    with pytest.raises(vbpshare.ShareError):
        vbpshare.vbp_ratio(sensitivity(**changes))


def test_vbp_offset_read_from_the_log():
    assert vbpshare.vbp_offset("Note: x\nvbp_offset 0.00152496\n") == pytest.approx(1.52496e-3)


@pytest.mark.parametrize("log", ["", "vbp_offset\n", "vbp_offset abc\n", "vbp_offset 0.2\n",
                                 "vbp_offset 0.001\nvbp_offset 0.002\n"])
def test_vbp_offset_fails_on_a_missing_or_garbled_figure(log):
    with pytest.raises(vbpshare.ShareError):
        vbpshare.vbp_offset(log)


def test_proportional_pump_agrees_between_top_level_pump_bench_and_model():
    top = (spice.ROOT / "spice" / "culsbpll.spice").read_text().splitlines()
    bench = (spice.ROOT / "benches" / "pfdcp.sp").read_text().splitlines()
    for lines in (top, bench):
        pumps = [line for line in lines if line.startswith(("xcpp", "xproportional"))]
        assert len(pumps) == 1
        assert pumps[0].split()[-1] == PROPORTIONAL
