"""Step times and the critical path: the chain follows the Makefile's prerequisites (through
make's own targets), each link the prerequisite that ended last, not just any step that
ended before."""
import io

from onrung import timing


def _t(start, end, rc=0):
    return {"start": start, "end": end, "rc": rc}


def test_critical_path_follows_prerequisites_not_neighbours():
    graph = {"c": ["b", "setup"], "b": ["group"], "group": ["a"], "x": [], "setup": []}
    times = {"a": _t(0, 10), "b": _t(10, 30), "x": _t(0, 29.9), "c": _t(31, 50)}
    # x ended last before c started, but c does not wait for it
    assert timing.critical_path(times, graph) == ["a", "b", "c"]
    out = io.StringIO()
    timing.report(times, graph, out=out)
    text = out.getvalue()
    assert "critical path" in text and "flow span 50.0 s" in text
    assert "waited" not in text


def test_latest_prerequisite_is_the_link():
    graph = {"c": ["a", "b"]}
    times = {"a": _t(0, 5), "b": _t(0, 20), "c": _t(25, 30)}
    assert timing.critical_path(times, graph) == ["b", "c"]
    out = io.StringIO()
    timing.report(times, graph, out=out)
    assert "waited 5.0 s" in out.getvalue()


def test_record_and_read(tmp_path):
    timing.record("drc", 1.0, 3.5, 0, where=tmp_path)
    timing.record("lvs", 2.0, 4.0, 1, where=tmp_path)
    r = timing.read(tmp_path)
    assert r["drc"]["end"] == 3.5 and r["lvs"]["rc"] == 1
    out = io.StringIO()
    timing.report(r, {}, out=out)
    assert "exit 1" in out.getvalue()


def test_makefile_graph_is_read():
    g = timing.make_graph()
    assert "layout" in g["drc"]
    assert "amp-layout" in g["amp-post"]
    assert timing.step_prereqs("amp-size", g, {"sim", "sim-extracted", "pad", "dcblock", "extract",
                                               "layout"}) == {"sim", "sim-extracted", "pad", "dcblock"}


def test_pools_follow_the_cores_this_process_may_use():
    """The ngspice pools count the cores as nproc does (an affinity mask counts), so a 2-core
    run starts 2 ngspice at once, not one per core of the whole machine."""
    import shutil
    import subprocess
    import sys
    from onrung import sim
    nproc = int(subprocess.run(["nproc"], capture_output=True, text=True).stdout)
    assert sim.cores() == nproc
    if shutil.which("taskset"):
        code = "from onrung import sim; print(sim.cores(), sim.workers())"
        r = subprocess.run(["taskset", "-c", "0", sys.executable, "-c", code], capture_output=True,
                           text=True, env={k: v for k, v in __import__("os").environ.items()
                                           if k != "ONRUNG_JOBS"}, cwd=timing.REPO)
        assert r.stdout.split() == ["1", "1"], r.stderr
