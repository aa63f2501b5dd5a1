"""sizes.toml checks: each fault stops the generators, naming the file and the key."""
import copy
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from weave_ladder.common.sizes import REQUIRED, SizesError, check_sizes, load_sizes

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "dac6" / "sizes.toml"


def good():
    return tomllib.loads(SIZES.read_text())


def without(data, dotted):
    data = copy.deepcopy(data)
    node = data
    parts = dotted.split(".")
    for part in parts[:-1]:
        node = node[part]
    del node[parts[-1]]
    return data


def with_value(data, dotted, value):
    data = copy.deepcopy(data)
    node = data
    parts = dotted.split(".")
    for part in parts[:-1]:
        node = node[part]
    node[parts[-1]] = value
    return data


def test_committed_sizes_pass():
    assert load_sizes(SIZES)["unit"]["w_um"] > 0


@pytest.mark.parametrize("key", sorted(REQUIRED))
def test_missing_key_is_named(key):
    with pytest.raises(SizesError, match=key.replace(".", r"\.")):
        check_sizes(without(good(), key))


@pytest.mark.parametrize("key", [k for k, kind in REQUIRED.items() if kind == "pos"])
@pytest.mark.parametrize("value", [0, -1.0])
def test_non_positive_size_is_named(key, value):
    with pytest.raises(SizesError, match=key.replace(".", r"\.")):
        check_sizes(with_value(good(), key, value))


@pytest.mark.parametrize("key,lo,hi", [("unit.w_um", 0.15, 10.0), ("unit.l_um", 0.13, 10.0),
                                        ("driver.pmos_w_um", 0.15, 10.0)])
def test_kit_device_limits(key, lo, hi):
    """Each bound of the kit's nmos/pmos limits passes, and a grid step past it fails naming
    the key."""
    check_sizes(with_value(good(), key, lo))
    check_sizes(with_value(good(), key, hi))
    for bad in (round(lo - 0.005, 3), round(hi + 0.005, 3), 0.005):
        with pytest.raises(SizesError, match=key.replace(".", r"\.") + ".*outside the kit"):
            check_sizes(with_value(good(), key, bad))


def test_kit_limits_read_from_the_kit():
    from weave_ladder.common.sizes import device_limits_um
    assert device_limits_um("nmos") == (0.15, 10.0, 0.13, 10.0)
    assert device_limits_um("pmos") == (0.15, 10.0, 0.13, 10.0)


def test_kit_file_without_a_limit_fails():
    """A kit technology table without nmos_maxW can't judge W, so it is an error, never a pass."""
    from weave_ladder.common.kit import KitError
    from weave_ladder.layout import rules

    params = dict(rules.tech_params())
    del params["nmos_maxW"]
    with pytest.raises(KitError, match="nmos_maxW"):
        check_sizes(good(), kit_params=params)
    params["nmos_maxW"] = "ten"
    with pytest.raises(KitError, match="nmos_maxW"):
        check_sizes(good(), kit_params=params)


@pytest.mark.parametrize("value", [float("inf"), float("-inf"), float("nan"), 1e300])
def test_non_finite_or_absurd_width_fails(value):
    with pytest.raises(SizesError, match=r"unit\.w_um"):
        check_sizes(with_value(good(), "unit.w_um", value))


@pytest.mark.parametrize("text", ["w_um = inf", "w_um = nan", "w_um = 1e300"])
def test_non_finite_in_file_names_file_and_key(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(re.sub(r"(?m)^w_um = \S+", text, SIZES.read_text(), count=1))
    with pytest.raises(SizesError) as err:
        load_sizes(path)
    assert str(path) in str(err.value) and "unit.w_um" in str(err.value)


@pytest.mark.parametrize("name", ["../wl_dac6", "a/b", "wl dac6", "1cell", "x" * 65, ""])
def test_cell_name_with_path_characters_fails(name):
    with pytest.raises(SizesError, match=r"cell\.name"):
        check_sizes(with_value(good(), "cell.name", name))


@pytest.mark.parametrize("key,good_values,bad_values", [
    ("cell.bits", [2, 10], [1, 11, 6.0, True]),
    ("ladder.switch_units", [2, 64], [0, 66, 1e6]),
    ("layout.rows", [2, 64], [0, 66, 3]),
    ("vref.v", [0.05, 1.15], [0, 1.2, -0.1, float("inf")]),
])
def test_counts_and_vref_bounded(key, good_values, bad_values):
    for v in good_values:
        check_sizes(with_value(good(), key, v))
    for v in bad_values:
        with pytest.raises(SizesError, match=key.replace(".", r"\.")):
            check_sizes(with_value(good(), key, v))


def test_off_grid_size_fails():
    with pytest.raises(SizesError, match="unit.w_um"):
        check_sizes(with_value(good(), "unit.w_um", good()["unit"]["w_um"] + 0.0001))


@pytest.mark.parametrize("value,ok", [(2, True), (1, False), (3, False), (0, False),
                                      (64, True), (65, False)])
def test_units_per_element_even_and_at_least_two(value, ok):
    data = with_value(good(), "ladder.series_units", value)
    if ok:
        check_sizes(data)
    else:
        with pytest.raises(SizesError, match="ladder.series_units"):
            check_sizes(data)


def test_string_for_number_fails():
    with pytest.raises(SizesError, match="unit.l_um"):
        check_sizes(with_value(good(), "unit.l_um", "4u"))


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "sizes.toml"
    bad.write_text("[unit\nw_um = 3")
    with pytest.raises(SizesError, match="not valid TOML") as err:
        load_sizes(bad)
    assert str(bad) in str(err.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SizesError, match="no file"):
        load_sizes(tmp_path / "nothing.toml")


@pytest.mark.parametrize("command", ["schematic", "layout"])
def test_generator_stops_and_writes_nothing(tmp_path, command):
    """A zero width: the command fails naming the key, and its output folder holds no file."""
    design = tmp_path / "designs" / "dac6"
    design.mkdir(parents=True)
    text = re.sub(r"(?m)^w_um = \S+", "w_um = 0", SIZES.read_text(), count=1)
    assert text != SIZES.read_text()
    (design / "sizes.toml").write_text(text)

    out = tmp_path / "out"
    run = subprocess.run([sys.executable, "-m", "weave_ladder.cli", "--root", str(tmp_path),
                          command, "dac6", "--out", str(out)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "unit.w_um" in run.stderr
    assert not out.exists() or not any(out.iterdir())
