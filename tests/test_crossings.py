from pixfe import crossings


def test_header_of_opposite_supplies():
    text = crossings.header("ss_70c_vdda_low")
    assert "cornerMOSlv.lib mos_ss" in text and "cornerCAP.lib cap_wcs" in text and "cornerRES.lib res_wcs" in text
    assert ".param vdd=1.08" in text and ".param vddd=1.32" in text and ".temp 70" in text
    text = crossings.header("ff_0c_vddd_low")
    assert ".param vdd=1.32" in text and ".param vddd=1.08" in text and ".temp 0" in text


def test_passives_against_typical_devices():
    text = crossings.header("tt_passives_bcs")
    assert "mos_tt" in text and "cap_bcs" in text and "res_bcs" in text and ".param vdd=1.2" in text


def test_deck_finds_its_fixtures():
    text = crossings.deck("sf_1v2_27c", "toa")
    assert text.startswith("* crossing sf_1v2_27c")
    assert f".include {crossings.ROOT}/benches/fixtures/pixel_fixture.spice" in text
    assert "\n.include fixtures/" not in text


def test_extracted_preamplifier_comes_first(tmp_path):
    text = crossings.deck("tt_passives_wcs", "gain", tmp_path / "preamp.spice")
    assert text.index(f".include {tmp_path / 'preamp.spice'}") < text.index("fixtures/pixel_fixture.spice")
