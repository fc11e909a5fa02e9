import os
import re
from dataclasses import dataclass
from pathlib import Path

from tool import gmid


class MismatchError(Exception):
    pass


@dataclass(frozen=True)
class Mismatch:
    """The kit's local mismatch, each as a standard deviation times the square root of the area in um2."""

    nmos_vt_v: float
    nmos_beta: float
    pmos_vt_v: float
    pmos_beta: float
    rppd: float

    def vt_sigma(self, model, w_um, l_um, count=1):
        """Standard deviation of VT (V) of a device of count instances in parallel."""
        return self._coefficient(model, "vt_v") / (w_um * l_um * count) ** 0.5

    def beta_sigma(self, model, w_um, l_um, count=1):
        return self._coefficient(model, "beta") / (w_um * l_um * count) ** 0.5

    def resistor_sigma(self, w_um, l_um):
        """Relative standard deviation of one rppd resistor."""
        return self.rppd / (w_um * l_um) ** 0.5

    def _coefficient(self, model, kind):
        polarity = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(model)
        if polarity is None:
            raise MismatchError(f"no mismatch coefficients for {model}")
        return getattr(self, f"{polarity}_{kind}")


def number(text, pattern, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise MismatchError(f"{where}: expected one value for {pattern}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise MismatchError(f"{where}: {found[0]} is not a number")


def load(kit=gmid.KIT, pdk_root=None):
    """Reads the coefficients from the kit's mismatch model files."""
    if kit != gmid.KIT:
        raise MismatchError(f"kit {kit}: the mismatch coefficients are read for {gmid.KIT} only")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise MismatchError("PDK_ROOT is not set")
    models = Path(root) / kit / "libs.tech" / "ngspice" / "models"
    texts = {}
    for name in ("sg13g2_moslv_mismatch.lib", "resistors_mod_mismatch.lib"):
        try:
            texts[name] = (models / name).read_text()
        except FileNotFoundError:
            raise MismatchError(f"{models / name} not found")
    transistors = texts["sg13g2_moslv_mismatch.lib"]

    def parameter(name):
        return number(transistors, rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", "sg13g2_moslv_mismatch.lib")

    # The rppd card gives its sheet-resistance mismatch in percent, inside the model res_rppd.
    rppd = re.search(r"\.model\s+res_rppd\b(.*?)(?=^\.model|\Z)", texts["resistors_mod_mismatch.lib"], re.S | re.M)
    if rppd is None:
        raise MismatchError("resistors_mod_mismatch.lib has no model res_rppd")
    return Mismatch(
        nmos_vt_v=parameter("sg13g2_lv_nmos_delvto_mm"),
        nmos_beta=parameter("sg13g2_lv_nmos_factuo_mm"),
        pmos_vt_v=parameter("sg13g2_lv_pmos_delvto_mm"),
        pmos_beta=parameter("sg13g2_lv_pmos_factuo_mm"),
        rppd=number(rppd.group(1), r"^\+\s*smm_rsh\s*=\s*(\S+)", "res_rppd") / 100,
    )
