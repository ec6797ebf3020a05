import shutil
import subprocess
from pathlib import Path

import pytest

from aqueduct.pdk import Kit
from aqueduct.sizing.output_unit import size_mirror_array


@pytest.fixture(scope="session")
def kit():
    return Kit.load()


@pytest.fixture(scope="session")
def sized_array(kit):
    return size_mirror_array(kit)


@pytest.fixture(scope="session")
def sized_tree():
    from pathlib import Path

    from aqueduct.blocks import BiasTree

    sized = Path(__file__).resolve().parents[1] / "build" / "bias_tree.json"
    if not sized.is_file():
        pytest.fail(f"{sized} is missing; run make views first")
    return BiasTree.load(sized)


ROOT = Path(__file__).resolve().parents[1]
DEVICE_CONFIG = "tests/cases/devices/devices.toml"


@pytest.fixture(scope="session")
def extract_cell():
    """Draws a one-device cell into build/test_devices and matches it with `signoff extract`."""
    from aqueduct.layout.device_cells import DEVICE_CELLS

    def extract(cell: str, draw=None) -> subprocess.CompletedProcess:
        if shutil.which("signoff") is None:
            pytest.fail("signoff is not on PATH")
        (draw or DEVICE_CELLS[cell])().write_gds(ROOT / "build" / "test_devices" / "gds" / f"{cell}.gds")
        return subprocess.run(["signoff", "extract", DEVICE_CONFIG, cell], cwd=ROOT, capture_output=True, text=True)

    return extract
