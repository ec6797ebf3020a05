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
