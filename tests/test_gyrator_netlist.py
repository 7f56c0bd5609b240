"""circuits/gyrator.sp is typed out by circuits/gyrator.py and must match it."""
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_gyrator_netlist_is_current():
    spec = importlib.util.spec_from_file_location("gyrator", ROOT / "circuits/gyrator.py")
    gyrator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gyrator)
    assert (ROOT / "circuits/gyrator.sp").read_text() == gyrator.netlist()
