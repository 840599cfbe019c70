# Integrator probe copy tests

import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import integrator_probe
from integrator_probe import ProbeError, probed


def read(relative):
    with open(os.path.join(ROOT, relative)) as handle:
        return handle.read()


CELL = read(integrator_probe.SOURCE)
COPY = read(integrator_probe.OUTPUT)


def test_committed_copy_matches_the_cell():
    print("typing the copy out from the cell")
    assert probed(CELL) == COPY


def test_copy_differs_only_at_the_break():
    cell = CELL.splitlines()[1:]
    copy = COPY.splitlines()[2:]

    # Short the probe and rename the copy back
    shorted = []
    skip = False
    for line in copy:
        if line == "* Loop probe at the OTA's output":
            skip = True
        if skip:
            if line == "":
                skip = False
            continue
        shorted.append(line.replace("ota_out", "vout").replace("ab_integrator_probed", "ab_integrator"))
    assert shorted == cell


def test_copy_splits_three_devices_from_vout():
    drivers = [line.split()[0] for line in COPY.splitlines()
               if not line.startswith("*") and " ota_out " in line + " "]
    print(drivers)
    assert sorted(drivers) == ["Vprobe", "XCc", "XMload", "XMstage2"]
    assert "Vprobe vout ota_out dc 0" in COPY.splitlines()
    assert sum(line.startswith("Vprobe") for line in COPY.splitlines()) == 1


@pytest.mark.parametrize("change,message", [
    (("XCc vout ", "XCd vout "), "missing XCc"),
    (("XMstage2 vout ", "XMstage2 vss "), "does not start on vout"),
    (("XMload vout ", "XMload vout x\nXMload vout "), "appears twice"),
    ((".subckt ab_integrator ", ".subckt ab_other "), "expected one .subckt"),
    ((".ends", ".ends\n.ends"), "expected one .ends"),
    (("XRz ccmid", "Vprobe vout x 0\nXRz ccmid"), "already holds"),
])
def test_garbled_cell_fails(change, message):
    old, new = change
    assert old in CELL
    with pytest.raises(ProbeError, match=message):
        probed(CELL.replace(old, new, 1))


def test_empty_cell_fails():
    with pytest.raises(ProbeError):
        probed("")


def test_missing_source_fails(tmp_path):
    with pytest.raises(OSError):
        integrator_probe.main(["integrator_probe", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
