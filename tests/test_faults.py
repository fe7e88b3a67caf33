"""Planted faults: each one is caught by the check named for it."""
import json

import pytest

from conftest import run_cli
from resize_tspc.faults import planted as faults

# fault -> checks that must each catch it (substrings of the check names in the report)
MUST_CATCH = {
    "1_metal1_spacing": ["kit DRC"],
    "2_only_contact_removed": ["kit LVS", "extraction open-node"],
    "3_inputs_swapped": ["kit LVS", "function bench"],
    "4_inner_node_cut": ["kit LVS", "function bench"],
    "5_d_clk_swapped": ["layout labels: kit LVS", "schematic: kit LVS"],
    "6_lef_pin_moved": ["LEF-vs-layout"],
    "7_liberty_delay_halved": ["off-grid arc"],
}


@pytest.fixture(scope="session")
def planted(extracted):
    proc = run_cli("faults")
    print(proc.stdout[-3000:], proc.stderr[-2000:])
    assert proc.returncode == 0, proc.stderr[-2000:]
    return json.loads((faults.FAULT_DIR / "results.json").read_text())


@pytest.mark.parametrize("fault", sorted(MUST_CATCH))
def test_fault_caught_by_named_check(planted, fault):
    checks = planted[fault]["checks"]
    for name in MUST_CATCH[fault]:
        hits = [c for c in checks if name in c["check"]]
        assert hits, (fault, name, checks)
        assert all(c["caught"] for c in hits), (fault, name, checks)


def test_every_fault_reported(planted):
    text = faults.report_path().read_text()
    for key, (title, _) in faults.FAULTS.items():
        assert title in text
    assert set(planted) == set(faults.FAULTS)
