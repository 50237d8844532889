import pytest

from modest_key import tables


def op_output(corner, hot):
    lines = ["Doing analysis at TEMP = 27.000000"]
    lines += [f"v{index}#branch = {value}" for index, value in enumerate(corner)]
    lines += ["corner_done", "Doing analysis at TEMP = 85.000000"]
    lines += [f"v{index}#branch = {value}" for index, value in enumerate(hot)]
    lines += ["hot_done"]
    return "\n".join(lines)


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# limits file
def test_corners_read_by_name(tmp_path):
    path = write(tmp_path, '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.08\ntemp = -40\n'
                           '[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    assert tables.read_corners(path) == {"slow": ("ss", 1.08, -40.0), "typ": ("tt", 1.2, 27.0)}


def test_project_corners():
    assert tables.CORNERS["sf"] == ("sf", 1.08, 85.0)
    assert tables.CORNERS["fs"] == ("fs", 1.08, -40.0)
    assert set(tables.CORNERS) == {"tt", "ss", "ff", "sf", "fs"}


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(ValueError):
        tables.read_corners(tmp_path / "absent.toml")


def test_corner_without_supply_fails(tmp_path):
    path = write(tmp_path, '[[corner]]\nname = "slow"\nprocess = "ss"\ntemp = -40\n')
    with pytest.raises(ValueError, match="slow"):
        tables.read_corners(path)


def test_garbled_limits_file_fails(tmp_path):
    with pytest.raises(ValueError):
        tables.read_corners(write(tmp_path, "[[corner]\nname = \n"))


def test_limits_without_corners_fails(tmp_path):
    with pytest.raises(ValueError):
        tables.read_corners(write(tmp_path, 'kind = "models"\n'))


# drain current deck
def test_deck_biases_both_polarities():
    deck, names = tables.id_deck("tt")
    assert len(names) == 2 * len(tables.ID_WIDTHS_UM) * len(tables.ID_LENGTHS_UM) * 2
    lines = deck.splitlines()
    nmos_on = names.index(("nmos", 0.15, 0.13, "on"))
    pmos_on = names.index(("pmos", 0.15, 0.13, "on"))
    pmos_off = names.index(("pmos", 0.15, 0.13, "off"))
    assert f"v{nmos_on} d{nmos_on} vdd 0" in lines
    assert f"xm{nmos_on} d{nmos_on} vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u" in lines
    assert f"v{pmos_on} d{pmos_on} 0 0" in lines
    assert f"xm{pmos_on} d{pmos_on} 0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u" in lines
    assert f"xm{pmos_off} d{pmos_off} vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u" in lines
    assert "vdd vdd 0 1.2" in lines
    assert "option temp=85" in lines


def test_deck_uses_the_corner_supply():
    deck, _ = tables.id_deck("sf")
    assert "vdd vdd 0 1.08" in deck.splitlines()
    assert ".temp 85.0" in deck
    assert "mos_sf" in deck


# op output
def test_currents_parsed_in_order_as_magnitudes():
    corner, hot = tables.parse_currents(op_output(["-8.21924e-05", "4.76e-05"], ["-7.8e-05", "1e-09"]), 2)
    assert corner == pytest.approx([8.21924e-05, 4.76e-05])
    assert hot == pytest.approx([7.8e-05, 1e-09])


def test_missing_current_fails():
    with pytest.raises(ValueError, match="v1"):
        tables.parse_currents(op_output(["-8e-05"], ["-8e-05", "1e-9"]), 2)


def test_garbled_current_fails():
    with pytest.raises(ValueError):
        tables.parse_currents(op_output(["-8e-05", "nonsense"], ["-8e-05", "1e-9"]), 2)


def test_missing_hot_part_fails():
    text = op_output(["-8e-05"], ["-8e-05"]).split("corner_done")[0]
    with pytest.raises(ValueError):
        tables.parse_currents(text, 1)


def test_empty_output_fails():
    with pytest.raises(ValueError):
        tables.parse_currents("", 1)


# rows
def test_rows_per_width():
    names = [("nmos", 0.15, 0.13, "on"), ("nmos", 0.15, 0.13, "off"),
             ("nmos", 0.3, 0.13, "on"), ("nmos", 0.3, 0.13, "off")]
    columns, rows = tables.id_rows(names, [82.19e-6, 3.0e-12, 116.9e-6, 6.0e-12],
                                   [78.4e-6, 6.0e-11, 112.0e-6, 9.0e-11])
    assert columns[:5] == ["device", "w_um", "l_um", "id_ua", "id_ua_um"]
    narrow, wide = rows
    assert narrow["id_ua"] == pytest.approx(82.19)
    assert narrow["id_ua_um"] == pytest.approx(547.9)
    assert wide["id_ua_um"] == pytest.approx(389.7, abs=0.1)
    assert narrow["ioff_na_um"] == pytest.approx(0.02)
    assert narrow["ioff_85c_na_um"] == pytest.approx(0.4)
    assert wide["ioff_85c_na_um"] == pytest.approx(0.3)


def test_row_without_off_current_fails():
    with pytest.raises(ValueError):
        tables.id_rows([("nmos", 0.15, 0.13, "on")], [82e-6], [78e-6])


# sizes off the grid
def test_extra_deck_gives_fingers_only_where_there_are_several():
    deck, names = tables.extra_deck("tt")
    assert len(names) == 2 * len(tables.EXTRA_SIZES)
    lines = deck.splitlines()
    switch = names.index(("pmos", 96.0, 0.18, 16, "on"))
    nmos = names.index(("nmos", 1.2, 0.13, 1, "off"))
    assert f"xm{switch} d{switch} 0 vdd vdd sg13_lv_pmos w=96.0u l=0.18u ng=16" in lines
    assert f"xm{nmos} d{nmos} 0 0 0 sg13_lv_nmos w=1.2u l=0.13u" in lines
    assert "option temp=85" in lines


def test_extra_rows_per_um_of_total_width():
    names = [("pmos", 96.0, 0.18, 16, "on"), ("pmos", 96.0, 0.18, 16, "off")]
    columns, rows = tables.extra_rows(names, [12.81e-3, 1.28e-9], [12.0e-3, 2.0e-8])
    assert columns[:4] == ["device", "w_um", "l_um", "fingers"]
    (row,) = rows
    assert row["fingers"] == 16
    assert row["id_ua"] == pytest.approx(12810)
    assert row["id_ua_um"] == pytest.approx(133.4, abs=0.1)
    assert row["ioff_na_um"] == pytest.approx(0.01333, abs=1e-5)
    assert row["ioff_85c_na_um"] == pytest.approx(0.2083, abs=1e-4)


def test_extra_row_without_off_current_fails():
    with pytest.raises(ValueError):
        tables.extra_rows([("nmos", 1.2, 0.13, 1, "on")], [488e-6], [470e-6])


# series stacks
def test_stack_deck_chains_the_devices_to_the_rail():
    deck, names = tables.stack_deck("tt")
    assert len(names) == len(tables.STACKS)
    lines = deck.splitlines()
    nmos = names.index(("nmos", 0.45, 0.13, 3))
    pmos = names.index(("pmos", 1.2, 0.13, 2))
    assert f"v{nmos} d{nmos} vdd 0" in lines
    assert f"xm{nmos}_0 d{nmos} vdd s{nmos}_1 0 sg13_lv_nmos w=0.45u l=0.13u" in lines
    assert f"xm{nmos}_1 s{nmos}_1 vdd s{nmos}_2 0 sg13_lv_nmos w=0.45u l=0.13u" in lines
    assert f"xm{nmos}_2 s{nmos}_2 vdd 0 0 sg13_lv_nmos w=0.45u l=0.13u" in lines
    assert f"v{pmos} d{pmos} 0 0" in lines
    assert f"xm{pmos}_1 s{pmos}_1 0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u" in lines


def test_stack_rows_in_microamperes():
    columns, rows = tables.stack_rows([("nmos", 0.45, 0.13, 3)], [6.072e-5])
    assert columns == ["device", "w_um", "l_um", "series", "id_ua"]
    assert rows[0]["series"] == 3
    assert rows[0]["id_ua"] == pytest.approx(60.72)


def test_stack_rows_with_a_current_missing_fail():
    with pytest.raises(ValueError):
        tables.stack_rows([("nmos", 0.45, 0.13, 3), ("nmos", 0.3, 0.13, 2)], [6.072e-5])
