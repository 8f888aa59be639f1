import pytest

from conftest import CASES
from lica import fold


def test_folds_identical_fingers_only(tmp_path):
    out = tmp_path / "folded.spice"
    assert fold.main([str(CASES / "fold_core.spice"), str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "* lica_core, extracted by Magic"
    mos = {line.split()[0]: line for line in lines if " sg13_lv_nmos " in line}
    # X0 and X2 agree in every field but the name; X1 is turned round and X3's drain differs
    assert sorted(mos) == ["X0", "X1", "X3"]
    assert mos["X0"].endswith(" m=2") and mos["X1"].endswith(" m=1") and mos["X3"].endswith(" m=1")
    assert any(line.startswith("X4 ") for line in lines) and any(line.startswith("C0 ") for line in lines)


def test_refuses_what_is_no_extraction(tmp_path):
    source = tmp_path / "schematic.spice"
    source.write_text("* lica_core\n" + (CASES / "fold_core.spice").read_text().split("\n", 1)[1])
    assert fold.main([str(source), str(tmp_path / "out.spice")]) == 1


@pytest.mark.parametrize("header, found", [("* lica_core, extracted by Magic", True),
                                           ("* lica_core, extracted by the project", True),
                                           ("* lica_core", False)])
def test_extracted_header(header, found):
    assert fold.is_extracted(f"* The cells of bench sparam\n{header}\n.subckt lica_core a b\n.ends\n") is found
