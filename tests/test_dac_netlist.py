"""circuits/dac.sp is typed out by circuits/dac.py and must match it."""
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_dac_netlist_is_current():
    spec = importlib.util.spec_from_file_location("dac", ROOT / "circuits/dac.py")
    dac = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(dac)
    assert (ROOT / "circuits/dac.sp").read_text() == dac.netlist()
