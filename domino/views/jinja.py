"""The jinja2 templates of the views (templates/*.j2), loaded one way for every writer: strict (an undefined
name is an error, never an empty string) and with the file's trailing newline kept."""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import jinja2

FOLDER = Path(__file__).resolve().parent / "templates"


@lru_cache(maxsize=None)
def _environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(FOLDER), keep_trailing_newline=True,
                              undefined=jinja2.StrictUndefined)


def get(name: str) -> jinja2.Template:
    return _environment().get_template(name)
