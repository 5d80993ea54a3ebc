import os
import shutil
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from analysis import clock, spice
from benches import loop

# band 3 is the band whose start-point run stopped at ff; each deck runs past the second
# reference edge, where that run and the gap deck stopped, as fb rose into the sampler
# 19 to 32 ps after ref
BAND = 3
POINTS = 5
STOP = loop.FIRST_EDGE + loop.TREF + 0.1e-9


def window(corner):
    return np.linspace(0.15, spice.CORNERS[corner]["vdd"] - 0.15, POINTS)


@pytest.fixture(scope="module")
def runs():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    models = spice.PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
    if not models.exists():
        pytest.fail(f"the kit is missing: {models}")

    # every deck is written under its own corner, in that corner's fresh run folder
    # (build/free/CORNER/WORKER), then all run side by side, each in a folder of its own
    jobs = []
    saved = os.environ.get("MDLL_CORNER")
    try:
        for corner in spice.CORNERS:
            os.environ["MDLL_CORNER"] = corner
            folder = spice.run_folder("free")
            for vctrl in window(corner):
                name, deck = loop.free_deck(folder, BAND, vctrl, STOP)
                jobs.append((corner, vctrl, folder, name, deck))
    finally:
        if saved is None:
            os.environ.pop("MDLL_CORNER", None)
        else:
            os.environ["MDLL_CORNER"] = saved

    def run(job):
        corner, vctrl, folder, name, deck = job
        try:
            spice.run(deck, folder, name)
        except spice.SimulationError as error:
            return corner, vctrl, str(error), None
        return corner, vctrl, None, spice.run_dir(folder, name) / f"{name}.txt"

    workers = int(os.environ.get("MDLL_SPICE_RUNS") or os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        return list(pool.map(run, jobs))


def test_free_running_core_runs_through_the_window(runs):
    assert len(runs) == len(spice.CORNERS) * POINTS
    stopped = [f"{corner} at {vctrl:.4f} V: {error}" for corner, vctrl, error, _ in runs if error]
    assert not stopped, "\n".join(stopped)
    for corner, vctrl, _, path in runs:
        table = loop.read(path)
        assert table["time"][-1] == pytest.approx(STOP), f"{corner} at {vctrl:.4f} V ended early"
        # the ring ran over the measured period, within the band's reach at every corner
        half = spice.CORNERS[corner]["vdd"] / 2
        edges = [edge for edge in clock.crossings(table["time"], table["fb"], half, "rise")
                 if loop.FIRST_EDGE <= edge <= loop.FIRST_EDGE + loop.TREF]
        assert 1e9 < clock.frequency(edges) < 15e9, f"{corner} at {vctrl:.4f} V"
