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
