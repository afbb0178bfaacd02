"""Measured figures on disk: build/results/<block>/<view>/<corner>.json.

Every figure the checker prints was written here by a bench run; nothing else
writes these files."""
from __future__ import annotations

import json
import os
from pathlib import Path

ROOT = Path(os.environ.get("ONRUNG_RESULTS",
                           Path(__file__).resolve().parent.parent / "build" / "results"))


def write(block: str, view: str, corner: str, figures, root: Path = ROOT, **meta) -> Path:
    p = Path(root) / block / view / f"{corner}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"block": block, "view": view, "corner": corner,
                             "figures": figures, **meta}, indent=1))
    return p


def read_all(root: Path = ROOT) -> list[dict]:
    root = Path(root)
    if not root.is_dir():
        return []
    return [json.loads(p.read_text()) for p in sorted(root.glob("*/*/*.json"))]


def signoff(block: str, step: str, ok: bool, detail: str, seconds: float, root: Path = ROOT,
            **extra) -> bool:
    """Record (and print) one sign-off step or planted fault: ``<block> <step>`` pass/FAIL."""
    write("signoff", block, step.replace(" ", "_"),
          {"step": f"{block} {step}", "result": "pass" if ok else "FAIL", "detail": detail,
           "seconds": round(seconds, 2), **extra}, root=root)
    print(f"{block} {step}: {'pass' if ok else 'FAIL'} {detail} ({seconds:.1f} s)")
    return ok


def placeholder(block: str, step: str, root: Path = ROOT) -> None:
    """A FAIL record that only the step's own successful end overwrites (a crash is never
    read as a pass)."""
    write("signoff", block, step.replace(" ", "_"),
          {"step": f"{block} {step}", "result": "FAIL",
           "detail": "did not finish (crashed or not run to its end)", "seconds": 0}, root=root)
