import argparse
import sys
from pathlib import Path

import jinja2

from tool.sizing import SizingError, load_sizing

ROOT = Path(__file__).resolve().parent.parent


def render(template_path, sizing, source):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(Path(template_path).parent)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template(Path(template_path).name)
    try:
        return template.render(devices=sizing["devices"], source=source)
    except jinja2.UndefinedError as error:
        raise SizingError(f"{Path(template_path).name}: sizing lacks a key the template needs ({error.message})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render cells/*.spice.j2 with a sizing.")
    parser.add_argument("--sizing", default=str(ROOT / "build" / "sizing.json"))
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--out", default=str(ROOT / "build" / "cells"))
    arguments = parser.parse_args(argv)

    try:
        sizing = load_sizing(arguments.sizing)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        templates = sorted(Path(arguments.cells).glob("*.spice.j2"))
        if not templates:
            raise SizingError(f"no templates in {arguments.cells}")
        for template in templates:
            text = render(template, sizing, Path(arguments.sizing).name)
            (out / template.name[: -len(".j2")]).write_text(text)
    except SizingError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
