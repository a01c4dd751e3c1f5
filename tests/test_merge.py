import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge  # noqa: E402

HEAD = "* vco\n.subckt vco a b vdd vss\n"
INNER = "sg13_lv_nmos ad=0.4p pd=2.6u as=0.4p ps=2.6u w=3u l=0.26u pre_layout=0"
END = "sg13_lv_nmos ad=0.7p pd=4.4u as=0.4p ps=2.6u w=3u l=0.26u pre_layout=0"


def test_exact_copies_become_one_device_with_their_count():
    text = HEAD + f"X0 a b vss vss {INNER}\nX1 a b vss vss {INNER}\nX2 a b vss vss {INNER}\nCw0 a vss 1e-15\n.ends vco\n"
    merged, before, after = merge.merge(text)
    assert (before, after) == (3, 1)
    assert f"X0 a b vss vss {INNER} m=3" in merged.splitlines()
    assert "Cw0 a vss 1e-15" in merged.splitlines()
    assert merged.splitlines()[-1] == ".ends vco"


def test_devices_that_differ_stay_apart():
    text = HEAD + (f"X0 a b vss vss {INNER}\nX1 a b vss vss {END}\n"
                   f"X2 b a vss vss {INNER}\nX3 a b vss vss {INNER.replace('w=3u', 'w=6u')}\n.ends vco\n")
    merged, before, after = merge.merge(text)
    assert (before, after) == (4, 4)
    assert "m=" not in merged


def test_an_existing_m_adds_to_the_count():
    text = HEAD + f"X0 a b vss vss {INNER} m=2\nX1 a b vss vss {INNER}\n.ends vco\n"
    merged, before, after = merge.merge(text)
    assert (before, after) == (3, 1)
    assert merged.count("m=3") == 1


def test_a_resistor_passes_unchanged():
    text = HEAD + "X9 a b vss rppd l=40u w=0.5u\n.ends vco\n"
    assert "X9 a b vss rppd l=40u w=0.5u" in merge.merge(text)[0].splitlines()


@pytest.mark.parametrize("text", [
    f"X0 a b vss vss {INNER}\n",                                   # no subcircuit
    HEAD + f"X0 a b vss {INNER}\n.ends vco\n",                    # three nets and a model
    HEAD + f"X0 a b vss vss {INNER} w=\n.ends vco\n",             # garbled parameter
    HEAD + f"X0 a b vss vss {INNER} m=two\n.ends vco\n",          # m not a number
    HEAD + f"X0 a b vss vss {INNER}\n+ m=2\n.ends vco\n",         # continuation line
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(merge.MergeError):
        merge.merge(text)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        merge.main(tmp_path / "none.spice", tmp_path / "out.spice")


def test_fingers_drawn_both_ways_round_merge_with_their_areas_exchanged():
    one = "sg13_lv_nmos ad=0.7p pd=4.4u as=0.4p ps=2.6u w=3u l=0.26u"
    other = "sg13_lv_nmos ad=0.4p pd=2.6u as=0.7p ps=4.4u w=3u l=0.26u"
    text = HEAD + f"X0 b g a vss {one}\nX1 a g b vss {other}\n.ends vco\n"
    merged, before, after = merge.merge(text)
    assert (before, after) == (2, 1)
    assert f"X0 a g b vss {other} m=2" in merged.splitlines()


def test_fingers_both_ways_round_with_unequal_areas_stay_apart():
    one = "sg13_lv_nmos ad=0.7p pd=4.4u as=0.4p ps=2.6u w=3u l=0.26u"
    text = HEAD + f"X0 b g a vss {one}\nX1 a g b vss {one}\n.ends vco\n"
    assert merge.merge(text)[1:] == (2, 2)
