"""Jinja2 templates: every netlist (simulation, LVS, benches) is rendered here."""
from __future__ import annotations

from pathlib import Path

import jinja2

_DIR = Path(__file__).parent
_ENV = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(_DIR)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def render(name: str, **ctx) -> str:
    return _ENV.get_template(name).render(**ctx)
