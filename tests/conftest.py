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
        pytest.skip(msg)     # nokit: the one skip there is


@pytest.fixture
def need_kit():
    """Tests that need the IHP kit call it (see require_kit)."""
    require_kit()


def run_parallel(jobs: dict) -> dict:
    """Run ``{key: (fn, args[, kwargs])}`` on a pool sized to the cores; a job that raises
    keeps its exception as its result (``result_of`` turns it into that test's failure)."""
    from concurrent.futures import ThreadPoolExecutor
    from onrung.sim import workers
    out = {}
    with ThreadPoolExecutor(max_workers=max(2, workers())) as ex:
        futs = {k: ex.submit(v[0], *v[1], **(v[2] if len(v) > 2 else {})) for k, v in jobs.items()}
        for k, f in futs.items():
            try:
                out[k] = f.result()
            except Exception as e:         # a crash is a failure of that test, not a pass
                out[k] = e
    return out


def result_of(results: dict, key):
    r = results[key]
    if isinstance(r, Exception):
        pytest.fail(f"{key}: {type(r).__name__}: {r}")
    return r
