"""Loop bench fallback: netlist surgery, stage loads and the lock check's measures."""

import numpy as np
import pytest

from model import fallback, spice
from model.blocks import C1_PLATES, C2_PLATES, PROPORTIONAL
from model.measure import MeasureError

T_REF = 20e-9
T_RING = T_REF / 12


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
    text = fallback.vco_bias(vco_netlist(stage_lines(), ends))
    lines = text.splitlines()
    assert lines[0] == ".subckt vco_bias vctrl band0 band1 en vbp vbn vdd vss"
    assert lines[-1] == ".ends vco_bias"
    assert "XMpair_replica replica vdd source_replica vss sg13_lv_nmos" in lines
    assert "cw_vbp vbp vss 3f m=1" in lines
    assert not any(line.startswith(("XMpair_p", "XMload_base", "cw_source1", "cw_clkp", "*")) for line in lines)
    assert "XM1 a b c d" not in text


def test_vco_bias_fails_on_a_missing_stage_device():
    with pytest.raises(fallback.FallbackError):
        fallback.vco_bias(vco_netlist(stage_lines()[1:]))


@pytest.mark.parametrize("text", ["", ".subckt vco vctrl band0 band1 en clkp clkn vbp vbn vdd vss\n",
                                  ".subckt vco vctrl clkp vdd vss\n.ends\n"])
def test_vco_bias_fails_without_a_whole_vco(text):
    with pytest.raises(fallback.FallbackError):
        fallback.vco_bias(text)


def test_top_level_swaps_the_ring_d2s_divider_and_outbuf():
    text = fallback.fallback_top((spice.ROOT / "spice" / "culsbpll.spice").read_text())
    lines = text.splitlines()
    assert lines[2] == ".subckt culsbpll_fallback ref fb en preset pump_en band0 band1 sel0 sel1 rstb vdd vss"
    assert lines[-1] == ".ends culsbpll_fallback"
    assert "xvco vctrl band0 band1 en vbp vbn vdd vss vco_bias" in lines
    assert "xring vctrl vbp vbn phase vdd vss ring_model" in lines
    assert "xdiv phase fb vdd vss divider_model" in lines
    assert not any(line.split()[-1:] in (["d2s"], ["divider"], ["vco"], ["outbuf"]) for line in lines if line[:1] == "x")
    assert sum(line.startswith("xc1_") for line in lines) == C1_PLATES
    assert sum(line == f"xc2_{plate} vdd vbp cap_cmim w=30u l=60u"
               for plate in range(1, C2_PLATES + 1) for line in lines) == C2_PLATES


def test_top_level_fails_without_the_divider():
    text = (spice.ROOT / "spice" / "culsbpll.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("xdiv"))
    with pytest.raises(fallback.FallbackError):
        fallback.fallback_top(text)


def test_edge_sharpness_gives_the_edge_asked_for():
    frequency = 600e6
    sharp = fallback.sharpness(frequency, 50e-12)
    t = np.linspace(-0.1 / frequency, 0.1 / frequency, 200001)
    wave = np.tanh(sharp * np.sin(2 * np.pi * frequency * t))
    rise = t[np.argmax(wave >= 0.8)] - t[np.argmax(wave >= -0.8)]
    assert rise == pytest.approx(50e-12, rel=1e-3)


# Stage loads

def admittance_table(stage, base=0.5e-12, conductance=1e-3):
    frequency = fallback.LOAD_HZ * np.array([0.1, 1.0, 10.0])
    table = {"time": frequency}
    for node, extra in (("vbp", stage), ("vbn", 2 * stage)):
        for variant, capacitance in (("full", base + extra), ("bias", base)):
            impedance = 1 / (conductance + 2j * np.pi * frequency * capacitance)
            table[f"{node}_{variant}_real"] = impedance.real
            table[f"{node}_{variant}_imag"] = impedance.imag
    return table


def test_stage_loads_known_answer():
    loads = fallback.stage_loads(admittance_table(0.23e-12))
    assert loads["vbp"] == pytest.approx(0.23e-12, rel=1e-9)
    assert loads["vbn"] == pytest.approx(0.46e-12, rel=1e-9)


def test_stage_loads_fail_on_a_negative_load():
    with pytest.raises(fallback.FallbackError):
        fallback.stage_loads(admittance_table(-0.1e-12))


def test_stage_loads_fail_without_the_frequency():
    with pytest.raises(fallback.FallbackError):
        fallback.stage_loads(admittance_table(0.23e-12), at_hz=3e6)


# Ring cycles between fb edges

def clock_and_fb(cycles=10, ratio=12, delay=0.48e-9):
    clock = 5e-9 + np.arange(cycles * ratio + 3) * T_REF / ratio
    fb = clock[1::ratio][:cycles + 1] + delay
    return clock, fb


def test_cycles_between_counts_twelve():
    clock, fb = clock_and_fb()
    assert list(fallback.cycles_between(fb, clock)) == [12] * 10


def test_cycles_between_sees_a_missing_clock_edge():
    clock, fb = clock_and_fb()
    counts = fallback.cycles_between(fb, np.delete(clock, 30))
    assert list(counts) == [12, 12, 11] + [12] * 7


def test_cycles_between_counts_a_ratio_of_six():
    clock, fb = clock_and_fb(ratio=6)
    assert list(fallback.cycles_between(fb, clock)) == [6] * 10


@pytest.mark.parametrize("change", ["short", "nan", "empty", "backwards"])
def test_cycles_between_fails_on_bad_edges(change):
    clock, fb = clock_and_fb()
    if change == "short":
        clock = clock[:50]
    elif change == "nan":
        fb[3] = np.nan
    elif change == "empty":
        fb = []
    else:
        clock = clock[::-1]
    with pytest.raises(MeasureError):
        fallback.cycles_between(fb, clock)


@pytest.mark.parametrize("counts, worst", [([12, 11, 12], 11), ([12, 12, 13], 13), ([13, 12, 12], 13),
                                           ([11, 13], 11), ([13, 11], 13), ([12, 12], 12)])
def test_worst_count_in_either_order(counts, worst):
    assert fallback.worst_count(counts) == worst


@pytest.mark.parametrize("counts", [[], [12, "x"], [12, np.nan]])
def test_worst_count_fails_on_garbled_counts(counts):
    with pytest.raises(MeasureError):
        fallback.worst_count(counts)


# Correction

def lock_record(lags, slope, cycles=10):
    ref = 100e-9 + np.arange(cycles + 1) * T_REF
    fb = ref + np.asarray(lags)
    times = np.linspace(90e-9, ref[-1] + 5e-9, 4001)
    vctrl = 0.61 + slope * (times - times[0])
    return ref, fb, times, vctrl


def shrinking(first, cycles=10):
    return first * 0.8 ** np.arange(cycles + 1)


@pytest.mark.parametrize("first, slope", [(200e-12, -100.0), (-200e-12, 100.0)])
def test_correction_of_the_right_sign(first, slope):
    found = fallback.correction(*lock_record(shrinking(first), slope))
    assert found["right_sign"] and found["shrinks"] and found["ok"]
    assert found["errors"][0] == pytest.approx(first, abs=1e-15)
    assert found["vctrl_move"] == pytest.approx(slope * 10 * T_REF, rel=1e-9)


@pytest.mark.parametrize("first, slope", [(200e-12, 100.0), (-200e-12, -100.0)])
def test_correction_of_the_wrong_sign(first, slope):
    found = fallback.correction(*lock_record(shrinking(first), slope))
    assert not found["right_sign"] and not found["ok"]


@pytest.mark.parametrize("first", [200e-12, -200e-12])
def test_correction_fails_when_the_error_grows(first):
    lags = first * 1.1 ** np.arange(11)
    found = fallback.correction(*lock_record(lags, -100.0 * np.sign(first)))
    assert found["right_sign"] and not found["shrinks"] and not found["ok"]


@pytest.mark.parametrize("change", ["nan", "short", "outside", "zero"])
def test_correction_fails_on_bad_input(change):
    ref, fb, times, vctrl = lock_record(shrinking(200e-12), -100.0)
    if change == "nan":
        vctrl[100] = np.nan
    elif change == "short":
        vctrl = vctrl[:-1]
    elif change == "outside":
        times = times[:2000]
        vctrl = vctrl[:2000]
    else:
        fb = ref + np.concatenate([[0.0], shrinking(200e-12)[1:]])
    with pytest.raises(MeasureError):
        fallback.correction(ref, fb, times, vctrl)


def test_top_level_fails_when_outbuf_is_not_on_the_clock():
    text = (spice.ROOT / "spice" / "culsbpll.spice").read_text().replace("xbuf clk clk_out", "xbuf clkp clk_out")
    with pytest.raises(fallback.FallbackError):
        fallback.fallback_top(text)


# Ring phase

def test_phase_edges_known_answer():
    times = np.linspace(0, 10e-9, 301)
    phase = 0.25 + 600e6 * times
    edges = fallback.phase_edges(times, phase)
    assert edges == pytest.approx((np.arange(1, 7) - 0.25) / 600e6, abs=1e-15)


def test_phase_edges_follow_a_frequency_step():
    times = np.linspace(0, 20e-9, 2001)
    frequency = np.where(times < 10e-9, 600e6, 660e6)
    phase = np.concatenate([[0.0], np.cumsum(np.diff(times) * frequency[1:])])
    periods = np.diff(fallback.phase_edges(times, phase))
    assert periods[0] == pytest.approx(1 / 600e6, rel=1e-9)
    assert periods[-1] == pytest.approx(1 / 660e6, rel=1e-9)


@pytest.mark.parametrize("change", ["nan", "short", "backwards", "still"])
def test_phase_edges_fail_on_bad_input(change):
    times = np.linspace(0, 10e-9, 301)
    phase = 600e6 * times
    if change == "nan":
        phase[10] = np.nan
    elif change == "short":
        phase = phase[:-1]
    elif change == "backwards":
        phase = phase[::-1]
    else:
        phase[20] = phase[19]
    with pytest.raises(MeasureError):
        fallback.phase_edges(times, phase)


# Ring against vbp

def sensitivity(vctrl_low=613e6, vctrl_high=589e6, vbp_low=609e6, vbp_high=592e6):
    return {"vctrl_low": vctrl_low, "vctrl_high": vctrl_high, "vbp_low": vbp_low, "vbp_high": vbp_high}


def test_vbp_ratio_known_answer():
    assert fallback.vbp_ratio(sensitivity()) == pytest.approx(17 / 24, rel=1e-12)


@pytest.mark.parametrize("changes", [{"vbp_low": 592e6, "vbp_high": 609e6}, {"vctrl_low": 589e6, "vctrl_high": 613e6},
                                     {"vbp_low": 650e6, "vbp_high": 550e6}, {"vbp_low": 600e6, "vbp_high": 599e6}])
def test_vbp_ratio_fails_on_a_wrong_sign_or_size(changes):
    with pytest.raises(fallback.FallbackError):
        fallback.vbp_ratio(sensitivity(**changes))


@pytest.mark.parametrize("changes", [{"vbp_low": None}, {"vctrl_high": np.nan}, {"vbp_high": 0.0}])
def test_vbp_ratio_fails_on_a_missing_frequency(changes):
    with pytest.raises(fallback.FallbackError):
        fallback.vbp_ratio(sensitivity(**changes))


def test_vbp_offset_read_from_the_log():
    assert fallback.vbp_offset("Note: x\nvbp_offset 0.00152496\n") == pytest.approx(1.52496e-3)


@pytest.mark.parametrize("log", ["", "vbp_offset\n", "vbp_offset abc\n", "vbp_offset 0.2\n",
                                 "vbp_offset 0.001\nvbp_offset 0.002\n"])
def test_vbp_offset_fails_on_a_missing_or_garbled_figure(log):
    with pytest.raises(fallback.FallbackError):
        fallback.vbp_offset(log)


def test_proportional_pump_agrees_between_top_level_pump_bench_and_model():
    top = (spice.ROOT / "spice" / "culsbpll.spice").read_text().splitlines()
    bench = (spice.ROOT / "benches" / "pfdcp.sp").read_text().splitlines()
    for lines in (top, bench):
        pumps = [line for line in lines if line.startswith(("xcpp", "xproportional"))]
        assert len(pumps) == 1
        assert pumps[0].split()[-1] == PROPORTIONAL


# Start of the lock check

def test_start_trim_fast_ring_lowers_swing():
    # fb every 19.97 ns against 20 ns: the ring runs 1502 ppm fast
    error, change = fallback.start_trim([11e-9, 30.97e-9, 50.94e-9], 20e-9, 6.0)
    assert error == pytest.approx(20 / 19.97 - 1, rel=1e-9)
    assert change == pytest.approx(-error / 6.0, rel=1e-9)
    assert change < 0


def test_start_trim_slow_ring_raises_swing():
    error, change = fallback.start_trim([11e-9, 31.04e-9, 51.08e-9], 20e-9, 3.0)
    assert error < 0 and change > 0
    assert change == pytest.approx((1 - 20 / 20.04) / 3.0, rel=1e-9)


@pytest.mark.parametrize("edges, gain", [
    ([11e-9, 31e-9], 6.0),
    ([11e-9, 31e-9, 31e-9], 6.0),
    ([11e-9, 31e-9, float("nan")], 6.0),
    ([11e-9, 31e-9, 51e-9], 0.0),
])
def test_start_trim_refuses_bad_input(edges, gain):
    with pytest.raises(MeasureError):
        fallback.start_trim(edges, 20e-9, gain)


# Ratio of the settling run

class DividerParams:
    reference_hz = 50e6
    divider_delay = 300e-12


@pytest.mark.parametrize("ratio", [8, 10, 12])
def test_divider_model_divides_by_the_ratio(ratio):
    line = fallback.divider_model(DividerParams(), ratio).splitlines()[1]
    assert line.endswith(f"/ {ratio})))")
    # the edge's sharpness is the same at every ratio, since the ring runs ratio times faster
    assert f"tanh({12 * fallback.sharpness(600e6):.6g} *" in line
    start = fallback.DIVIDER_START + 300e-12 * ratio * 50e6
    assert f"(v(phase) - {start:.6f})" in line


def test_divider_model_defaults_to_ratio_12():
    assert fallback.divider_model(DividerParams()) == fallback.divider_model(DividerParams(), 12)
