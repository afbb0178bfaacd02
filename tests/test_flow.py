"""The flow's contract: no kit -> `nokit` and exit 0; a crashed sign-off step leaves
a FAIL record (never a stale pass); bad input -> clear error."""
import os
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent


def _flow(*args, tmp, **env):
    e = dict(os.environ, ONRUNG_RESULTS=str(tmp / "results"), **env)
    return subprocess.run([sys.executable, "-m", "onrung.flow", *args], cwd=REPO, env=e,
                          capture_output=True, text=True, timeout=120)


def test_no_kit_says_nokit(tmp_path):
    r = _flow("drc", tmp=tmp_path, PDK_ROOT=str(tmp_path / "nowhere"))
    assert r.returncode == 0 and "nokit" in r.stdout
    r = _flow("check", tmp=tmp_path, PDK_ROOT=str(tmp_path / "nowhere"))
    assert r.returncode == 0 and r.stdout.startswith("nokit:")
    assert "not yet met" in r.stdout


def test_unknown_step_is_a_clear_error(tmp_path):
    r = _flow("fault-melted", tmp=tmp_path)
    assert r.returncode == 2 and "unknown step" in r.stderr


def test_crashed_step_leaves_a_fail_record(tmp_path, need_kit):
    """A sign-off step that cannot finish (here: its GDS is absent) must read as FAIL."""
    import json
    from onrung import flow
    gds = flow.LAYOUT_DIR / "gain_cell.gds"
    if gds.exists():   # do not disturb the flow's own run folder: use a copy of the repo
        import shutil
        repo = tmp_path / "repo"
        shutil.copytree(REPO / "onrung", repo / "onrung")
        shutil.copytree(REPO / "spec", repo / "spec")
        cwd = repo
    else:
        cwd = REPO
    e = dict(os.environ, ONRUNG_RESULTS=str(tmp_path / "results"))
    r = subprocess.run([sys.executable, "-m", "onrung.flow", "lvs"], cwd=cwd, env=e,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode != 0
    rec = json.loads((tmp_path / "results/signoff/gain_cell/lvs.json").read_text())
    assert rec["figures"]["result"] == "FAIL"
