"""Design studies: compared and printed, never gated by the checker.

Each study renders its benches from templates in ``onrung/studies/templates`` with its
own small Jinja2 environment, runs them in folders under ``build/studies/`` and writes
its summary there (never into build/results, which belongs to the checker)."""
from __future__ import annotations

from pathlib import Path

import jinja2

_DIR = Path(__file__).parent / "templates"
_ENV = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(_DIR)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)

REPO = Path(__file__).resolve().parent.parent.parent
STUDY_BUILD = REPO / "build" / "studies"


def render(name: str, **ctx) -> str:
    return _ENV.get_template(name).render(**ctx)
