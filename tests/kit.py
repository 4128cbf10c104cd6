import pytest

from eleva import GeometryError, sim


def header(corner, vdd=0.6):
    try:
        return sim.header(corner, vdd)
    except sim.SimError as error:
        pytest.fail(str(error))


def ngspice(folder, deck):
    """Run a deck and return its output; a failed run fails the test."""
    try:
        return sim.ngspice(folder, deck, timeout=300)
    except sim.SimError as error:
        pytest.fail(str(error))


def printed(output, name):
    try:
        return sim.printed(output, name)
    except sim.SimError as error:
        pytest.fail(str(error))


def refused(field, build, *args, **kwargs):
    """build(...) raises GeometryError on field; its message is returned."""
    with pytest.raises(GeometryError) as caught:
        build(*args, **kwargs)
    assert caught.value.field == field
    return str(caught.value)
