import json
import os
import sys
from pathlib import Path

OPERATING_POINT = "startup_operating_point.txt"
SIZING = Path("build/sizing.json")


class MeasurementError(Exception):
    pass


def read_last_value(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise MeasurementError(f"{path} should hold one row, holds {len(lines)}")
    try:
        return float(lines[0].split()[-1])
    except ValueError:
        raise MeasurementError(f"{path}: not a number: {lines[0].strip()[:60]}")


def expected_reference(sizing_path, corner):
    try:
        sizing = json.loads(Path(sizing_path).read_text())
    except FileNotFoundError:
        raise MeasurementError(f"sizing {sizing_path} not found")
    except json.JSONDecodeError as error:
        raise MeasurementError(f"sizing {sizing_path} is not JSON: {error}")
    corners = sizing.get("corners", {})
    if corner not in corners:
        raise MeasurementError(f"sizing {sizing_path} has no corner '{corner}' (has {', '.join(sorted(corners)) or 'none'})")
    entry = corners[corner]
    try:
        return float(entry["reference_ua"]) * 1e-6, float(entry["rs_ohm"])
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"sizing corner '{corner}' lacks a number for reference_ua or rs_ohm")


def reference_error_pct(operating_sr_volts, reference_amperes, rs_ohm):
    measured = operating_sr_volts / rs_ohm
    return 100.0 * (measured - reference_amperes) / reference_amperes, measured


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        print("startup: SIGNOFF_DIR and SIGNOFF_CORNER must be set", file=sys.stderr)
        return 1
    try:
        operating_sr = read_last_value(Path(folder) / OPERATING_POINT)
        reference, rs_ohm = expected_reference(SIZING, corner)
    except MeasurementError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    error_pct, measured = reference_error_pct(operating_sr, reference, rs_ohm)
    print(f"reference current at the live operating point {1e6 * measured:.3f} uA, sizing {1e6 * reference:.3f} uA, signed error {error_pct:+.2f} %")
    print(f"reference_error_pct = {abs(error_pct):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
