"""TOML files read with one kind of error for each caller."""

import tomllib
from pathlib import Path


def read_toml(path, what, error):
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{what} {path} is not valid TOML: {problem}") from None
    except UnicodeDecodeError:
        raise error(f"{what} {path} is not text") from None
