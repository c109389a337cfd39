import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_L.sp"


def extract(tmp_path, *cells):
    output = tmp_path / "cells.sp"
    subprocess.run([sys.executable, str(ROOT / "tools/kitcells.py"), str(LIBRARY), str(output), *cells],
                   check=True)
    return output.read_text()


def body(text, cell):
    match = re.search(rf"^\.subckt {cell} (.*?)^\.ends {cell}", text, re.S | re.M)
    assert match, f"{cell} missing"
    return match.group(1).splitlines()


def test_devices_renamed_and_wiring_merged(tmp_path):
    text = extract(tmp_path, "INVx1_ASAP7_75t_L", "DFFHQNx1_ASAP7_75t_L")
    inverter = body(text, "INVx1_ASAP7_75t_L")
    assert inverter[0].split() == ["vss", "vdd", "a", "y"]
    devices = [line for line in inverter if line.startswith("N")]
    assert len(devices) == 2
    assert all(" w=" not in line.lower() for line in devices)
    assert not [line for line in inverter if line.startswith("r")]
    flop = body(text, "DFFHQNx1_ASAP7_75t_L")
    assert len([line for line in flop if line.startswith("N")]) == 24


def test_capacitance_kept(tmp_path):
    text = extract(tmp_path, "INVx1_ASAP7_75t_L")
    total = sum(float(line.split()[3]) for line in body(text, "INVx1_ASAP7_75t_L") if line.startswith("c"))
    # the kit's extraction of INVx1 holds about 0.32 fF in all
    assert 0.25e-15 < total < 0.40e-15


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        extract(tmp_path, "nokit_INV")
