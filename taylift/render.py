"""Template rendering."""

import jinja2

SUFFIXES = (
    (1e-15, "f"),
    (1e-12, "p"),
    (1e-9, "n"),
    (1e-6, "u"),
    (1e-3, "m"),
    (1.0, ""),
    (1e3, "k"),
    (1e6, "meg"),
    (1e9, "g"),
)


def plain_number(value: float) -> str:
    return f"{value:.6g}"


def spice_number(value: float) -> str:
    if value == 0:
        return "0"
    scale, suffix = SUFFIXES[0]
    for step, name in SUFFIXES:
        if abs(value) >= step * (1 - 1e-9):
            scale, suffix = step, name
    return f"{value / scale:.6g}{suffix}"


def render(template: str, **values: object) -> str:
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("taylift", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    environment.filters["number"] = plain_number
    environment.filters["spice"] = spice_number
    return environment.get_template(template).render(**values)
