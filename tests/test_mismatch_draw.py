import os
import shutil
from pathlib import Path

import pytest

from lobira.channel_run import run_channel

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
LEAVES = ["lobira_enable", "lobira_reference", "lobira_converter", "lobira_mirror", "lobira_oscillator", "lobira_bandgap"]


@pytest.fixture
def mismatch_header(tmp_path, monkeypatch):
    """A typical-corner header with the kit's mismatch sections, written as the sign-off tool writes one."""
    startup = tmp_path / "init"
    startup.mkdir()
    shutil.copy(MODELS / ".spiceinit", startup / ".spiceinit")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(startup))
    monkeypatch.setenv("PDK", "ihp-sg13g2")

    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".include {ROOT / 'cells' / name}.spice\n" for name in LEAVES))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))

    def write(seed, process="tt", passives="typ"):
        sections = {"MOSlv": f"mos_{process}_mismatch", "MOShv": f"mos_{process}_mismatch",
                    "RES": f"res_{passives}_mismatch", "CAP": f"cap_{passives}_mismatch",
                    "HBT": f"hbt_{passives}_mismatch"}
        lines = [f".lib {MODELS}/models/corner{name}.lib {section}" for name, section in sections.items()]
        lines += [f".option seed={seed} method=trap abstol=1e-14 rshunt=1e13", ".temp 27", ".param vdd=1.2"]
        header = tmp_path / f"header{seed}.spice"
        header.write_text("\n".join(lines) + "\n")
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))

    return write


def test_one_draw_holds_across_runs(mismatch_header, tmp_path):
    # Each run of a trim search is its own ngspice process, so the same seed must give the same draw.
    mismatch_header(7)
    first = run_channel(tmp_path / "runs", "code16", 1.2, 0.3, 16)
    again = run_channel(tmp_path / "runs", "code16_again", 1.2, 0.3, 16)
    assert again.periods == first.periods

    # another seed moves FOUT, so the draw is real
    mismatch_header(8)
    other = run_channel(tmp_path / "runs", "code16_other", 1.2, 0.3, 16)
    assert other.period != pytest.approx(first.period, rel=1e-4)
    assert 35e3 < first.frequency < 70e3


def test_stalled_draw_is_rerun(mismatch_header, tmp_path):
    # This draw stalls the trapezoidal solver at the electrode pin in the trim search.
    mismatch_header(9, process="ff", passives="bcs")
    run = run_channel(tmp_path / "runs", "code16", 1.2, 0.3, 16)
    assert 35e3 < run.frequency < 90e3
