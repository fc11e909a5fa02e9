import tomllib
from pathlib import Path

CELL = "sbmixer"

# Each port's direction, which the symbol and the LEF both give.
DIRECTIONS = {
    "VDD": "inout",
    "VSS": "inout",
    "RF": "in",
    "LOP": "in",
    "LON": "in",
    "IFP": "out",
    "IFN": "out",
    **{f"D{bit}": "in" for bit in range(5)},
}


class PortError(Exception):
    pass


def read_ports(path, cell=CELL):
    """The cell's ports in order, from the ports string of its [[cell]] entry, each with a direction here."""
    path = Path(path)
    if not path.is_file():
        raise PortError(f"{path} not found")
    try:
        configuration = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PortError(f"{path} is not readable TOML: {error}")
    entries = [entry for entry in configuration.get("cell", [])
               if isinstance(entry, dict) and entry.get("name") == cell]
    if len(entries) != 1:
        raise PortError(f"{path} has {len(entries)} [[cell]] entries named {cell}, not one")
    ports = entries[0].get("ports")
    if not isinstance(ports, str) or not ports.split():
        raise PortError(f"{path}: cell {cell} has no ports string")
    ports = ports.split()

    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise PortError(f"{path}: cell {cell} repeats the ports {' '.join(repeated)}")
    unknown = [port for port in ports if port not in DIRECTIONS]
    if unknown:
        raise PortError(f"{path}: the ports {' '.join(unknown)} have no direction in views/ports.py")
    missing = [port for port in DIRECTIONS if port not in ports]
    if missing:
        raise PortError(f"{path}: cell {cell} lacks the ports {' '.join(missing)} that the views draw")
    return ports
