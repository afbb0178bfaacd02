import pytest

from onrung import kit


@pytest.fixture
def need_kit():
    """Tests that need the IHP kit call it; without the kit they end as `nokit` -- unless
    the kit is expected here (ONRUNG_REQUIRE_KIT=1, set by .ci/run): then they fail."""
    try:
        kit.require("ngspice", "magic", "klayout-python")
    except kit.NoKit as e:
        if kit.kit_required():
            pytest.fail(f"{e} (ONRUNG_REQUIRE_KIT=1: the kit is expected on this machine)")
        pytest.skip(str(e))   # message starts with "nokit:"
