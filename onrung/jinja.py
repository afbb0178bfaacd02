"""Jinja2: every netlist (simulation, LVS, benches) is rendered from a template that
lives in its cell's folder (``onrung/cells/<cell>/templates/``)."""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import jinja2


@lru_cache(maxsize=None)
def _env(folder: str) -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(folder),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def render(folder: Path | str, name: str, **ctx) -> str:
    """Render template ``name`` from ``folder`` (StrictUndefined: a missing value is an error)."""
    return _env(str(Path(folder).resolve())).get_template(name).render(**ctx)
