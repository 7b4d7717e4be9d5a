import pytest

from pixfe import crossings, spice, study

SEQUENCE = "\n".join(f"{time:.9e} {level} 1.2" for time, level in
                     [(0, 0), (3.02e-6, 0), (3.03e-6, 1.2), (3.5e-6, 0), (5.02e-6, 0), (5.03e-6, 1.2), (5.5e-6, 0),
                      (7.02e-6, 0), (7.03e-6, 1.2), (7.5e-6, 0), (9.02e-6, 0), (9.03e-6, 1.2), (9.5e-6, 0), (11e-6, 0)])


def test_crossings_are_corners_of_the_studies_configuration():
    text = (study.ROOT / study.CONFIG).read_text()
    for name in crossings.CROSSINGS:
        assert f'name = "{name}"' in text


def test_function_run_counts_its_sequence(tmp_path):
    text = "hysteresis_e_code_0 = 210\nhysteresis_e_code_8 = 220\nhysteresis_e_code_15 = 230\n"
    for code in (0, 8, 15):
        (tmp_path / f"function_code_{code}").write_text(SEQUENCE + "\n")
    found = crossings.figures(study.Run("function", "sf_1v2_27c", {}, tmp_path, text=text))
    assert found["hysteresis_e_code_15"] == 230 and found["errors_code_0"] == 0 and found["errors_code_8"] == 0


def test_missing_waveform_or_figure_raises(tmp_path):
    text = "hysteresis_e_code_0 = 210\nhysteresis_e_code_8 = 220\nhysteresis_e_code_15 = 230\n"
    with pytest.raises(spice.SimulationError):
        crossings.figures(study.Run("function", "sf_1v2_27c", {}, tmp_path, text=text))
    with pytest.raises(spice.SimulationError):
        crossings.figures(study.Run("toa", "sf_1v2_27c", {}, tmp_path, text="delay_ns = 20\n"))


def test_picture_needs_one_toa_and_one_function_row_a_crossing(tmp_path):
    rows = [{"corner": "sf_1v2_27c", "bench": "toa", "delay_ns": "21.2"},
            {"corner": "sf_1v2_27c", "bench": "function", "hysteresis_e_code_0": "219",
             "hysteresis_e_code_8": "200", "hysteresis_e_code_15": "218"}]
    crossings.picture(rows, tmp_path / "crossings.png")
    assert (tmp_path / "crossings.png").stat().st_size > 1000
    with pytest.raises(spice.SimulationError):
        crossings.picture(rows[:1], tmp_path / "again.png")
