"""Where the IHP SG13G2 kit and the tools are; a clear error when they are not.

Everything that needs the kit calls :func:`require` and gets a ``NoKit``
exception (tests turn it into the ``nokit`` outcome) instead of a traceback.
"""
from __future__ import annotations

import os
import shutil
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class NoKit(RuntimeError):
    """The process kit or a sign-off tool is not installed on this machine."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir() -> Path:
    return pdk_root() / KIT_NAME


def have_kit() -> bool:
    return (kit_dir() / "libs.tech").is_dir()


def require(*tools: str) -> Path:
    """Return the kit folder, or raise NoKit naming what is missing."""
    if not have_kit():
        raise NoKit(f"nokit: {kit_dir()} not found (set PDK_ROOT to the folder holding {KIT_NAME})")
    for t in tools:
        if t == "klayout-python":
            if not Path(python_exe()).exists():
                raise NoKit(f"nokit: {python_exe()} (PYTHON_EXE, with the klayout module) not found")
        elif shutil.which(t) is None:
            raise NoKit(f"nokit: tool '{t}' not on PATH")
    return kit_dir()


def python_exe() -> str:
    """Python with the klayout module, for the kit's run_drc.py / run_lvs.py."""
    return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def spiceinit() -> Path:
    return kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"


def magicrc() -> Path:
    return kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def drc_script() -> Path:
    return kit_dir() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"


def lvs_script() -> Path:
    return kit_dir() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"


def tool_env() -> dict:
    """Environment for kit tools: PDK points at IHP (the machine's default is sky130A)."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT_NAME
    return env
