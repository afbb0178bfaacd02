import pytest

from onrung import kit


@pytest.fixture
def need_kit():
    """Tests that need the IHP kit call it; without the kit they end as `nokit`."""
    try:
        kit.require("ngspice")
    except kit.NoKit as e:
        pytest.skip(str(e))   # message starts with "nokit:"
