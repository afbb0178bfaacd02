import pytest

from onrung import kit


def require_kit(*tools: str) -> None:
    """The one place a test meets a missing kit: without it the test ends as skipped
    `nokit: ...`; where the kit is expected (ONRUNG_REQUIRE_KIT=1, set by .ci/run) it fails."""
    try:
        kit.require(*(tools or ("ngspice", "magic", "klayout-python")))
    except kit.NoKit as e:
        msg = str(e) if str(e).startswith("nokit") else f"nokit: {e}"
        if kit.kit_required():
            pytest.fail(f"{msg} (ONRUNG_REQUIRE_KIT=1: the kit is expected on this machine)")
        pytest.skip(msg)


@pytest.fixture
def need_kit():
    """Tests that need the IHP kit call it (see require_kit)."""
    require_kit()
