import pytest

from oswirepath.cells import kit as kitmod


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice on the kit's device models")


@pytest.fixture(scope="session")
def kit():
    try:
        return kitmod.find_kit("asap7")
    except kitmod.KitError as error:
        pytest.fail(f"the kit is needed: {error}")
