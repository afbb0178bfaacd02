"""LVS with the kit's KLayout deck (run_lvs.py --run_mode=deep).

run_lvs.py exits 0 even when the netlists differ, so its exit code and log are
never the verdict: the .lvsdb is read back with klayout.db (in $PYTHON_EXE, by
``lvsdb_read.py``) and the cell matches only when every circuit, net, device and
pin pair is an exact Match (no MatchWithWarning = parameter mismatch).  A run
with no .lvsdb or an unreadable one is an :class:`LvsCrash`.
"""
from __future__ import annotations

import json
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from onrung import kit

READER = Path(__file__).with_name("lvsdb_read.py")


class LvsCrash(RuntimeError):
    """The LVS deck did not produce a readable result."""


@dataclass
class LvsResult:
    match: bool
    reasons: list
    counts: dict
    lvsdb: Path
    log: Path
    run_dir: Path
    seconds: float
    deck_says: str = ""          # the deck's own "Comparison mode" line, for the record
    extracted: Path | None = None

    def summary(self) -> str:
        if self.match:
            return f"LVS match ({self.counts}) ({self.seconds:.1f} s)"
        return f"LVS MISMATCH: {'; '.join(self.reasons[:6])} ({self.seconds:.1f} s)"


def read_lvsdb(lvsdb: Path, topcell: str, timeout: float = 120) -> dict:
    r = subprocess.run([kit.python_exe(), str(READER), str(lvsdb), topcell],
                       capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    for line in r.stdout.splitlines():
        if line.startswith("ONRUNG_LVSDB "):
            return json.loads(line[len("ONRUNG_LVSDB "):])
    raise LvsCrash(f"could not read {lvsdb} (exit {r.returncode}): {r.stderr[-800:]}")


def run_lvs(gds, cdl, topcell: str, run_dir, timeout: float = 900, extra_args=()) -> LvsResult:
    kit.require("klayout-python")
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for pat in ("*.lvsdb", "*.cir", "*.log"):
        for old in run_dir.glob(pat):
            old.unlink()
    cmd = [kit.python_exe(), str(kit.lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", "--run_mode=deep", *extra_args]
    t0 = time.monotonic()
    try:
        r = subprocess.run(cmd, cwd=run_dir, env=kit.tool_env(), capture_output=True, text=True,
                           timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as e:
        raise LvsCrash(f"LVS timed out after {timeout} s ({gds})") from e
    log = run_dir / "onrung_lvs.out"
    text = r.stdout + "\n--- stderr ---\n" + r.stderr
    log.write_text(text)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise LvsCrash(f"LVS (exit {r.returncode}) wrote no .lvsdb for {gds}; see {log}")
    res = read_lvsdb(dbs[0], topcell)
    dt = time.monotonic() - t0
    m = re.search(r"Outcome\s*\|\s*([^|]*?)\s*\|", text)
    deck = m.group(1) if m else ""
    reasons = list(res.get("reasons", []))
    match = bool(res.get("ok")) and not reasons
    if match and deck and "PASS" not in deck:
        match = False
        reasons.append(f"deck outcome: {deck}")
    ext = sorted(run_dir.glob("*_extracted.cir"))
    return LvsResult(match=match, reasons=reasons, counts=res.get("counts", {}), lvsdb=dbs[0],
                     log=log, run_dir=run_dir, seconds=dt, deck_says=deck,
                     extracted=ext[0] if ext else None)
