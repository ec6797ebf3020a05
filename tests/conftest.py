import pytest

from aqueduct.pdk import Kit
from aqueduct.sizing.output_unit import size_mirror_array


@pytest.fixture(scope="session")
def kit():
    return Kit.load()


@pytest.fixture(scope="session")
def sized_array(kit):
    return size_mirror_array(kit)
