"""Band and vctrl near lock at 600 MHz for each corner and crossing, in the band that calibration keeps."""

CORNERS = {"tt": 1.80, "ss": 1.71, "ff": 1.89}

# the corners' lock voltages are the loop bench's, in the bands it keeps (clean-clone run of .ci/run at commit 5a077bb)
PRESETS = {
    "tt": {"band": 2, "vctrl": 0.567},
    "ss": {"band": 3, "vctrl": 0.556},
    "ff": {"band": 0, "vctrl": 0.518},
    "ss_cold": {"band": 3, "vctrl": 0.435},
    "ff_hot_low": {"band": 0, "vctrl": 0.665},
}

# the divider is held in reset while the ring starts from its kick
RELEASE = 10e-9

# delay from the release of rstb to the first rising edge of div in the cycles bench, whose ring starts
# from its kick. div is retimed, so the edge waits for the divider clock's edge after the divider's own
# (cycles bench at tt, ss and ff with the divider on its own buffer and the presets above). The
# crossings run no cycles bench, and their supply picks ss's value.
FIRST_DIV_EDGE = {"tt": 0.669e-9, "ss": 0.826e-9, "ff": 0.507e-9}


def first_div_edge(corner, release=RELEASE):
    return release + FIRST_DIV_EDGE[corner]


def spice_params():
    """.param lines that pick a corner's preset by its supply.

    A deck sees the corner only through vdd and the temperature, and ngspice 45 does not let a .param
    line read the temperature, so the supply alone picks the preset.
    """

    low = (CORNERS["ss"] + CORNERS["tt"]) / 2
    high = (CORNERS["tt"] + CORNERS["ff"]) / 2

    def pick(values):
        tt, ss, ff = (values[name] for name in ("tt", "ss", "ff"))
        return f"{{vdd < {low:g} ? {ss} : (vdd > {high:g} ? {ff} : {tt})}}"

    bands = {name: preset["band"] for name, preset in PRESETS.items()}
    return [
        f".param preset_band0 = {pick({name: band & 1 for name, band in bands.items()})}",
        f".param preset_band1 = {pick({name: band >> 1 for name, band in bands.items()})}",
        f".param preset_vctrl = {pick({name: preset['vctrl'] for name, preset in PRESETS.items()})}",
        f".param first_div = {pick({name: f'{first_div_edge(name):.4e}' for name in FIRST_DIV_EDGE})}",
    ]
