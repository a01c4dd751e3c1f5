import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from model import spice

STUB = """#!{python}
import os, sys, time
mode = os.environ["STUB_MODE"]
if mode == "burn":
    while time.process_time() < 0.5:
        pass
elif mode == "sleep":
    time.sleep(30)
elif mode == "error":
    print("Error: no such vector")
sys.exit(3 if mode == "exit" else 0)
"""


@pytest.fixture
def stub(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text(STUB.format(python=sys.executable))
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def run(mode, name="deck", minutes=80):
        monkeypatch.setenv("STUB_MODE", mode)
        return spice.run(tmp_path / name, name, "* stub deck\n.end\n", minutes=minutes)
    return run


def test_cpu_is_the_run_own(stub):
    # two runs side by side each report their own half second, not the pair's second
    with ThreadPoolExecutor(max_workers=2) as pool:
        cpus = list(pool.map(lambda name: stub("burn", name), ["first", "second"]))
    for cpu in cpus:
        assert 0.4 < cpu < 0.8


def test_failed_runs_raise(stub):
    assert stub("quiet") >= 0.0
    with pytest.raises(spice.SimulationError):
        stub("exit")
    with pytest.raises(spice.SimulationError):
        stub("error")


def test_run_past_its_limit_raises(stub):
    started = time.time()
    with pytest.raises(spice.SimulationError, match="ran past"):
        stub("sleep", minutes=0.02)
    assert time.time() - started < 20
