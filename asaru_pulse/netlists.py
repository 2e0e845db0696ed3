import jinja2


def environment(folder):
    """Templates of one block's netlists and schematics, with the size filters they share."""
    templates = jinja2.Environment(
        loader=jinja2.FileSystemLoader(folder),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    templates.filters["um"] = lambda value: f"{value:.4f}".rstrip("0").rstrip(".")
    templates.filters["um2"] = lambda value: f"{value:.6f}".rstrip("0").rstrip(".")
    return templates
