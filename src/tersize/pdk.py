"""Where the sky130A kit and its files are found."""

import os
from pathlib import Path

KIT = "sky130A"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class PdkError(RuntimeError):
    pass


def root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise PdkError(f"PDK_ROOT is not set, so the {KIT} kit can't be found")
    return Path(value)


def name() -> str:
    # Another kit is refused because device names, model sections and rules are those of sky130A
    value = os.environ.get("PDK") or KIT
    if value != KIT:
        raise PdkError(f"PDK is {value}, and tersize works with {KIT} only")
    return value


def kit() -> Path:
    folder = root() / name()
    if not folder.is_dir():
        raise PdkError(f"no {name()} kit in PDK_ROOT ({root()})")
    return folder


def folder(*parts: str) -> Path:
    path = kit().joinpath(*parts)
    if not path.is_dir():
        raise PdkError(f"the kit has no folder {path}")
    return path


def file(*parts: str) -> Path:
    path = kit().joinpath(*parts)
    if not path.is_file():
        raise PdkError(f"the kit has no file {path}")
    return path


# Model files

def combined() -> Path:
    return folder("libs.tech", "combined")


def library() -> Path:
    return file("libs.tech", "combined", "sky130.lib.spice")


def model_file(filename: str) -> Path:
    return file("libs.tech", "combined", "continuous", filename)


# Tool set-up

def magicrc() -> Path:
    return file("libs.tech", "magic", f"{name()}.magicrc")


def klayout_layers() -> Path:
    return file("libs.tech", "klayout", "tech", f"{name()}.lyp")


def xschem_folder() -> Path:
    file("libs.tech", "xschem", "xschemrc")
    return folder("libs.tech", "xschem")
