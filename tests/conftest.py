import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def pytest_configure(config):
    config.addinivalue_line("markers", "kit: runs ngspice on the SKY130 models")


@pytest.fixture(autouse=True)
def kit_present(request):
    """A test marked kit fails, never skips, when ngspice or the PDK is missing."""
    if request.node.get_closest_marker("kit") is None:
        return
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice").is_file():
        pytest.fail("PDK_ROOT does not hold sky130A/libs.tech/combined/sky130.lib.spice")
