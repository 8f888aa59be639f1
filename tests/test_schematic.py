import pytest

from conftest import CASES
from lica import schematic
from lica.errors import MeasurementError


def test_loaded_netlists_are_included():
    text = schematic.includes(root=CASES, leaves=["leaf_loaded.spice"], core="leaf_loaded.spice")
    assert text.count(".include") == 2
    assert str(CASES / "leaf_loaded.spice") in text


def test_bare_netlist_fails():
    with pytest.raises(MeasurementError, match="no wire load"):
        schematic.includes(root=CASES, leaves=["leaf_loaded.spice", "leaf_bare.spice"], core="leaf_loaded.spice")


def test_missing_netlist_fails():
    with pytest.raises(MeasurementError, match="missing"):
        schematic.includes(root=CASES, leaves=["no_such_leaf.spice"], core="leaf_loaded.spice")


def test_project_leaves_are_the_loaded_ones():
    assert all("/lvs/" not in leaf for leaf in schematic.LEAVES)
