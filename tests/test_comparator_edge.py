"""The comparator's reduced deck at the crossing where the channel bench stopped."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"

# SLOW AND COLD AT THE HIGH SUPPLY
HEADER = f"""\
.lib {MODELS}/cornerMOSlv.lib mos_ss
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_wcs
.lib {MODELS}/cornerCAP.lib cap_wcs
.include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option seed=1 method=gear reltol=1e-4 rshunt=1e11
.temp -20
.param vdd=1.32
"""


def run_edge_deck(folder, edge_points=True):
    netlist = ROOT / "build/xschem/sairamp_comparator.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make build"
    deck = (ROOT / "benches/comparator_edge.sp").read_text().replace("$ROOT", str(ROOT))
    if not edge_points:
        deck = deck.replace(f".include {ROOT}/benches/edges_comparator.spice\n", "")
    title, body = deck.split("\n", 1)
    (folder / "edge.sp").write_text(f"{title}\n{HEADER}{body}")
    (folder / ".spiceinit").write_text("".join(f"osdi {KIT}/libs.tech/ngspice/osdi/{name}.osdi\n"
                                               for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    done = subprocess.run(["ngspice", "-b", "edge.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}, timeout=600)
    return done.stdout + done.stderr


def figure(log, name):
    match = re.search(rf"(?m)^{name} = ([0-9.eE+-]+)\s*$", log)
    assert match, f"no line '{name} = number' in the log"
    return float(match[1])


def test_comparator_runs_through_the_crossing_at_slow_cold_high_supply(tmp_path):
    log = run_edge_deck(tmp_path)
    assert "timestep too small" not in log.lower()
    assert figure(log, "end_us") == pytest.approx(12, abs=0.01)
    # ctiaout crosses vth at 10.0 us; the preamplifier's time constant (about 150 ns, six clocks of
    # this ramp) delays the deciding edge
    assert 10.15 < figure(log, "trip_us") < 10.35


@pytest.mark.xfail(reason="listed miss: the deck stopped here with the first comparator (gain 5, minimum-length "
                          "latch clock device); with the present one it runs through without the edge time points, "
                          "so this case no longer reproduces the stop", strict=False)
def test_same_deck_without_edge_points_stops_on_a_clock_edge(tmp_path):
    log = run_edge_deck(tmp_path, edge_points=False)
    stop = re.search(r"timestep too small; time = ([0-9.eE+-]+)", log, re.IGNORECASE)
    assert stop, "the deck ran through without the edge time points"
    assert float(stop[1]) == pytest.approx(10.3003e-6, abs=1e-9)
