import pytest

from kontia import gmid


# INTERPOLATION

def test_lookup_lies_between_neighbouring_rows():
    rows = [row for row in gmid.load("nfet_01v8", "tt") if row["l_um"] == 1.0]
    rows.sort(key=lambda row: row["vgs_v"])
    lower, upper = next((first, second) for first, second in zip(rows, rows[1:])
                        if first["gm_id"] > 15 > second["gm_id"])
    target = (lower["gm_id"] + upper["gm_id"]) / 2

    result = gmid.lookup("nfet_01v8", "tt", 1.0, target)

    assert result["gm_id"] == pytest.approx(target)
    assert result["l_um"] == 1.0
    for column in ("vgs_v", "id_per_w_ua_um", "gm_ro", "ft_mhz", "flicker_1k_nv_um"):
        low, high = sorted((lower[column], upper[column]))
        assert low <= result[column] <= high, column


def test_lookup_returns_every_column():
    result = gmid.lookup("pfet_01v8_lvt", "ss_cold", 4, 12)
    assert set(result) == set(gmid.COLUMNS)


def test_every_table_is_present():
    for device in gmid.DEVICES:
        for corner in gmid.CORNERS:
            assert gmid.table_path(gmid.DEFAULT_TABLES, device, corner).is_file()


# ERRORS

def test_length_not_in_table():
    with pytest.raises(ValueError, match=r"L = 3 um is not in the nfet_01v8 tt table"):
        gmid.lookup("nfet_01v8", "tt", 3, 15)


def test_gm_id_out_of_range():
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup("nfet_01v8", "tt", 1, 80)


def test_missing_table(tmp_path):
    with pytest.raises(FileNotFoundError, match="make gmid"):
        gmid.lookup("nfet_01v8", "tt", 1, 15, tables=tmp_path)
