"""Model headers for runs outside sign-off: the four corners and the crossings between them."""

import os
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# name: MOS, VDDA, VDDD, temperature, passives
CORNERS = {
    "typical": ("tt", 1.2, 1.2, 27, "typ"),
    "slow_cold": ("ss", 1.08, 1.08, 0, "wcs"),
    "slow_hot": ("ss", 1.08, 1.08, 70, "wcs"),
    "fast_hot": ("ff", 1.32, 1.32, 70, "bcs"),
}
CROSSINGS = {
    "ff_1v08_70c": ("ff", 1.08, 1.08, 70, "bcs"),
    "ff_1v32_0c": ("ff", 1.32, 1.32, 0, "bcs"),
    "sf_1v2_27c": ("sf", 1.2, 1.2, 27, "typ"),
    "fs_1v2_27c": ("fs", 1.2, 1.2, 27, "typ"),
    "tt_passives_wcs": ("tt", 1.2, 1.2, 27, "wcs"),
    "tt_passives_bcs": ("tt", 1.2, 1.2, 27, "bcs"),
    "ss_70c_vdda_low": ("ss", 1.08, 1.32, 70, "wcs"),
    "ss_70c_vddd_low": ("ss", 1.32, 1.08, 70, "wcs"),
    "ff_0c_vdda_low": ("ff", 1.08, 1.32, 0, "bcs"),
    "ff_0c_vddd_low": ("ff", 1.32, 1.08, 0, "bcs"),
}


def header(name):
    """Model libraries, temperature and supplies of one corner or crossing, as deck lines."""
    mos, vdda, vddd, temp, passives = {**CORNERS, **CROSSINGS}[name]
    dio = {"tt": "tt", "ss": "ss", "ff": "ff"}.get(mos, "tt")
    models = MODELS / "models"
    return "\n".join([
        f"* {'corner' if name in CORNERS else 'crossing'} {name}: {mos}, VDDA {vdda} V, VDDD {vddd} V, {temp} C, passives {passives}",
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".lib {models}/cornerHBT.lib hbt_{passives}",
        f".lib {models}/cornerDIO.lib dio_{dio}",
        ".option seed=1 method=gear reltol=1e-4 trtol=1 num_threads=1",
        f".temp {temp}",
        f".param vdd={vdda}",
        f".param vddd={vddd}",
        "",
    ])
