"""The cache of measurements that benches at one corner share (model/cache.py)."""

import threading
import time

import numpy as np
import pytest

from model import cache

HEADER = "* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n"
NETLIST = "* The cells of bench loop\n.subckt vco a b\nm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n"


def corner(tmp_path, header=HEADER, netlist=NETLIST, run="loop"):
    """A corner as spice.corner() gives it, with its files in the run folder run."""
    folder = tmp_path / run
    folder.mkdir(exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return {"name": "tt", "vdd": 1.2, "temp": 27.0, "header": folder / "header.spice",
            "netlist": folder / "cells.spice"}


def counting(value):
    calls = []

    def compute():
        calls.append(1)
        return value

    return compute, calls


def test_the_second_call_reads_what_the_first_measured(tmp_path):
    digest = cache.key(corner(tmp_path), ["blocks", False])
    compute, calls = counting((({"gain": np.float64(1.5)}, {"freq": np.array([1.0, 2.0])})))
    first, read_first = cache.cached("blocks", digest, compute, tmp_path / "cache")
    second, read_second = cache.cached("blocks", digest, compute, tmp_path / "cache")
    assert calls == [1]
    assert (read_first, read_second) == (False, True)
    # both calls get the value as JSON gives it back
    assert first == second == [{"gain": 1.5}, {"freq": [1.0, 2.0]}]


def test_the_key_follows_the_netlist_the_corner_and_the_arguments_but_not_comments(tmp_path):
    base = cache.key(corner(tmp_path), ["blocks", False])
    # signoff heads each bench's copy of the cells with the bench's name
    renamed = NETLIST.replace("bench loop", "bench budget")
    assert cache.key(corner(tmp_path, netlist=renamed, run="a"), ["blocks", False]) == base
    # a planted fault or a resized device is a new entry
    resized = NETLIST.replace("w=1u", "w=2u")
    assert cache.key(corner(tmp_path, netlist=resized, run="b"), ["blocks", False]) != base
    assert cache.key(corner(tmp_path, header=HEADER.replace("27", "125"), run="c"), ["blocks", False]) != base
    assert cache.key(corner(tmp_path), ["blocks", True]) != base
    assert cache.key(corner(tmp_path), ["lock_point", 1, 0.6, 6e8]) != cache.key(corner(tmp_path), ["lock_point", 1, 0.6000001, 6e8])
    other = corner(tmp_path, run="d")
    other["name"] = "ss"
    assert cache.key(other, ["blocks", False]) != base


def test_two_callers_at_once_measure_once(tmp_path):
    digest = cache.key(corner(tmp_path), ["blocks", False])
    calls = []

    def slow():
        calls.append(1)
        time.sleep(0.3)
        return {"x": 1}

    results = []
    threads = [threading.Thread(target=lambda: results.append(cache.cached("blocks", digest, slow, tmp_path / "cache")))
               for _ in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert calls == [1]
    assert sorted(read for _, read in results) == [False, True, True]


def test_a_failed_measurement_leaves_no_entry(tmp_path):
    digest = cache.key(corner(tmp_path), ["blocks", False])

    def failing():
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        cache.cached("blocks", digest, failing, tmp_path / "cache")
    compute, calls = counting({"x": 2})
    assert cache.cached("blocks", digest, compute, tmp_path / "cache") == ({"x": 2}, False)
    assert calls == [1]


def test_a_garbled_entry_fails_and_is_not_measured_again(tmp_path):
    digest = cache.key(corner(tmp_path), ["blocks", False])
    (tmp_path / "cache").mkdir()
    (tmp_path / "cache" / f"blocks-{digest}.json").write_text('{"x": 1')
    compute, calls = counting({"x": 1})
    with pytest.raises(cache.CacheError):
        cache.cached("blocks", digest, compute, tmp_path / "cache")
    assert calls == []


def test_a_missing_header_fails(tmp_path):
    at = corner(tmp_path)
    at["header"].unlink()
    with pytest.raises(FileNotFoundError):
        cache.key(at, ["blocks", False])
