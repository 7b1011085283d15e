# ----------------------------------------------------------------------------
# templates.py: the one Jinja environment of every template
# ----------------------------------------------------------------------------
from functools import cache

import jinja2

from tethra import config

ROOT = config.ROOT / "templates"


def number(value):
    """Liberty and SPICE number text: six significant digits, no negative zero."""
    text = f"{float(value):.6g}"
    return "0" if text == "-0" else text


@cache
def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT), trim_blocks=True,
                             lstrip_blocks=True, undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    env.filters["num"] = number
    return env


def render(name, **values):
    """Render templates/NAME (for example spice/session.sp.j2)."""
    return environment().get_template(name).render(**values)


def macro_module(name):
    return environment().get_template(name).module
