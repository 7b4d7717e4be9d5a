"""The sensor fixture's leakage carries its shot noise, 2 q ileak, at every corner temperature."""

import math
from pathlib import Path

import pytest

from pixfe import spice

SENSOR = Path(__file__).resolve().parents[1] / "benches" / "fixtures" / "sensor.spice"
ELECTRON = 1.602176634e-19


def current_noise(folder, ileak, temperature):
    deck = folder / f"sensor_{ileak:g}_{temperature}.sp"
    deck.write_text(f"""* sensor fixture alone
.include "{SENSOR}"
.temp {temperature}
xsensor in tp 0 sensor ileak={ileak}
vtp tp 0 dc 0 ac 1
rload in 0 1meg noisy=0
.control
noise v(in) vtp lin 1 1k 1k
setplot noise1
let density = onoise_spectrum / 1meg
echo "density = $&density"
.endc
.end
""")
    (density,) = spice.values(spice.run(deck, folder), ["density"])
    return density


@pytest.mark.parametrize("temperature", [0, 27, 70])
def test_shot_noise_at_one_nanoamp(tmp_path, temperature):
    assert current_noise(tmp_path, 1e-9, temperature) == pytest.approx(math.sqrt(2 * ELECTRON * 1e-9), rel=0.01)


def test_no_noise_without_leakage(tmp_path):
    assert current_noise(tmp_path, 0, 27) < 1e-18
