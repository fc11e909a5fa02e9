import json
from pathlib import Path


class SizingError(Exception):
    pass


def load_sizing(path):
    path = Path(path)
    try:
        sizing = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"sizing file {path} not found")
    except json.JSONDecodeError as error:
        raise SizingError(f"sizing file {path} is not JSON: {error}")
    if not isinstance(sizing.get("devices"), dict):
        raise SizingError(f"sizing file {path} has no 'devices' table")
    return sizing
