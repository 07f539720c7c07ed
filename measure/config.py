"""Sign-off configurations, read as TOML."""

import tomllib
from pathlib import Path

from measure.errors import MeasureError


def read_config(path):
    """Settings of a configuration or limits file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
