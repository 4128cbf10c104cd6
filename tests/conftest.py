import pytest

from eleva.cells import cell


@pytest.fixture(autouse=True)
def fresh_run():
    """Each test is a run of its own, so names written by one never clash with the next."""
    cell._WRITTEN.clear()
    yield

    # Module fixtures set up before this one, so leave nothing behind for them either
    cell._WRITTEN.clear()
