from tool.sizing import SizingError

MOS_CELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
FINGER_MIN_UM = 0.3
TILE_WIDTH_UM = 1.0
TILE_LENGTH_UM = 1.9
VIA_LAYERS = {
    "via12": ("Metal1", "Metal2"),
    "via23": ("Metal2", "Metal3"),
    "via34": ("Metal3", "Metal4"),
    "via45": ("Metal4", "Metal5"),
    "via4t": ("Metal4", "TopMetal1"),
}
SWITCHES = ("M2", "M3")


def microns(value):
    return f"{round(float(value), 4):g}u"


def tag(value):
    return f"{round(float(value), 4):g}".replace(".", "p")


def mos_variant(model, w_um, l_um, ng):
    if model not in MOS_CELLS:
        raise SizingError(f"no PCell for the transistor model {model}")
    ng = int(ng)
    finger = float(w_um) / ng
    # The kit's PCell draws no contacts on a finger under 0.3 um that is off the 10 nm grid.
    if finger < FINGER_MIN_UM:
        raise SizingError(f"{model} w={w_um} ng={ng} gives {finger:.3f} um fingers, under {FINGER_MIN_UM} um")
    cell = MOS_CELLS[model]
    name = f"{cell}_w{tag(w_um)}_l{tag(l_um)}_ng{ng}"
    return name, {"pcell": cell, "params": {"model": model, "w": microns(w_um), "l": microns(l_um), "ng": str(ng)}}


def device_variant(device):
    model = device.get("model")
    try:
        if model in MOS_CELLS:
            return mos_variant(model, device["w_um"], device["l_um"], device["ng"])
        if model == "rppd":
            name = f"rppd_w{tag(device['w_um'])}_l{tag(device['l_um'])}"
            return name, {"pcell": "rppd", "params": {"w": microns(device["w_um"]), "l": microns(device["l_um"]), "b": "0"}}
        if model == "cap_cmim":
            name = f"cmim_w{tag(device['w_um'])}_l{tag(device['l_um'])}"
            return name, {"pcell": "cmim", "params": {"w": microns(device["w_um"]), "l": microns(device["l_um"])}}
    except KeyError as error:
        raise SizingError(f"a {model} device lacks the key {error}")
    raise SizingError(f"no PCell for the model {model}")


def dummy_variant(sizing):
    switch = sizing["devices"][SWITCHES[0]]
    finger = float(switch["w_um"]) / int(switch["ng"])
    return mos_variant(switch["model"], finger, switch["l_um"], 1)


def fixed_variants():
    found = {
        f"ptap_w{tag(TILE_WIDTH_UM)}_l{tag(TILE_LENGTH_UM)}": {
            "pcell": "ptap1", "params": {"w": microns(TILE_WIDTH_UM), "l": microns(TILE_LENGTH_UM)}},
        # ntap1 draws nBuLay, which must be at least 1 um wide (NBL.a).
        f"ntap_w{tag(TILE_WIDTH_UM)}_l{tag(TILE_LENGTH_UM)}": {
            "pcell": "ntap1", "params": {"w": microns(TILE_WIDTH_UM), "l": microns(TILE_LENGTH_UM)}},
    }
    for name, (bottom, top) in VIA_LAYERS.items():
        found[name] = {"pcell": "via_stack", "params": {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}}
    return found


def variants(sizing):
    """{variant name: {"pcell", "params"}} for every device of the sizing, the switch dummies, taps and vias."""
    found = {}
    for name, device in sizing["devices"].items():
        try:
            key, value = device_variant(device)
        except SizingError as error:
            raise SizingError(f"{name}: {error}")
        found[key] = value
    key, value = dummy_variant(sizing)
    found[key] = value
    found.update(fixed_variants())
    return found
