import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import kontia_sink  # noqa: E402


def test_unit_column_holds_every_group_once():
    units = kontia_sink.order()
    assert units[0] == units[-1] == "dummy"
    for group, count in kontia_sink.GROUPS.items():
        assert units.count(group) == count


def test_unit_column_is_common_centroid():
    units = kontia_sink.order()
    centre = (len(units) - 1) / 2
    assert units == units[::-1]
    for group in kontia_sink.GROUPS:
        places = [index for index, name in enumerate(units) if name == group]
        assert sum(places) / len(places) == centre


def test_small_bits_sit_next_to_the_centre():
    units = kontia_sink.order()
    centre = len(units) // 2
    assert units[centre] == "0"
    assert set(units[centre - 3:centre + 4]) == {"0", "1", "2"}
