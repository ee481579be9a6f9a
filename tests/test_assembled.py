"""blocks/sh_tia/assembled.py: the configurations of the assembly and its table."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "assembled"
spec = importlib.util.spec_from_file_location("assembled", ROOT / "blocks" / "sh_tia" / "assembled.py")
assembled = importlib.util.module_from_spec(spec)
spec.loader.exec_module(assembled)

CONFIG = (ROOT / "signoff" / "sh_tia.toml").read_text()


def test_the_assembly_swaps_only_the_sub_cells_netlists():
    written = assembled.configs(CONFIG, "build/assembled")
    for kind in ("c", "rc"):
        text = written[kind]
        assert "[[cell]]" not in text
        assert f'schematic = "build/assembled/{kind}/{{cell}}.spice"' in text
        assert f'name = "sh_tia_assembled_{kind}"' in text
        # the benches, the specification and the faults are those of the sign-off
        for line in ("[[bench]]", 'include = "signoff/sh_tia.limits.toml"', "[[fault]]",
                     'options = "reltol=1e-4 klu"'):
            assert text.count(line) == CONFIG.count(line) > 0
    assert written["extract_c"].count('parasitics = "c"') == 3
    # only the slow wire-resistance runs wait longer, and the key is a top-level one
    assert "patience" not in written["c"] and "patience" not in written["extract_c"]
    rc = written["rc"]
    assert f"patience = {assembled.RC_PATIENCE}" in rc
    assert rc.index("patience") < rc.index("[library]")
    assert 'parasitics = "rc"' not in written["extract_c"]


def test_a_configuration_without_a_sub_cell_is_refused():
    cut = CONFIG.replace('name = "sh_tia_rnet"', 'name = "sh_tia_other"')
    with pytest.raises(assembled.AssemblyError, match="sh_tia_rnet"):
        assembled.configs(cut, "build/assembled")


def test_a_configuration_with_another_schematic_line_is_refused():
    moved = CONFIG.replace('schematic = "build/sh_tia/{cell}.spice"', 'schematic = "x/{cell}.spice"')
    with pytest.raises(assembled.AssemblyError, match="schematic"):
        assembled.configs(moved, "build/assembled")


def test_the_table_keeps_each_run_in_its_column_in_the_specification_order():
    runs = {"schematic": assembled.read_values(CASES / "schematic.csv"),
            "c": assembled.read_values(CASES / "c.csv"), "rc": {}}
    lines = assembled.table(runs, ["thd_hold", "hold_drift", "pedestal_offset"],
                            ["tt", "ss_125c_1v62", "ff_m40c_1v98"])
    assert lines[1] == "thd_hold | - |  | not run | not run | not run"
    assert lines[2] == "hold_drift | tt | mV | 0.0314 | 0.0631 | not run"
    assert lines[3] == "hold_drift | ff_m40c_1v98 | mV | 0.0153 | 0.0376 | not run"
    # the two ends of a mismatch row, in either order in the file
    assert lines[4] == "pedestal_offset | tt, 3sigma of 40 samples | mV | -6.299 to 6.189 | -6.1 to 6.5 | not run"


def test_a_row_outside_the_order_is_printed_after_it():
    # the project's own rows (hold_isolation) are not in the locked specification
    runs = {"schematic": assembled.read_values(CASES / "schematic.csv"),
            "c": assembled.read_values(CASES / "c.csv"), "rc": {}}
    lines = assembled.table(runs, ["thd_hold"], ["tt", "ss_125c_1v62", "ff_m40c_1v98"])
    assert lines[1] == "thd_hold | - |  | not run | not run | not run"
    assert [line.split(" | ")[0] for line in lines[2:]] == \
        ["hold_drift", "hold_drift", "pedestal_offset"]


def test_a_garbled_value_fails():
    with pytest.raises(assembled.AssemblyError, match="cannot read '0.03x'"):
        assembled.read_values(CASES / "garbled.csv")


def test_a_file_that_is_not_a_values_table_fails():
    with pytest.raises(assembled.AssemblyError, match="not a values.csv"):
        assembled.read_values(CASES / "wrong_header.csv")


def test_a_missing_run_fails(tmp_path, capsys):
    assert assembled.main(["assembled", "table", str(tmp_path)]) == 1
    assert "run_schematic" in capsys.readouterr().err


def test_rows_and_corners_come_in_the_specification_order():
    limits = (ROOT / "signoff" / "sh_tia.limits.toml").read_text()
    assert assembled.rows(limits)[:2] == ["thd_hold", "settling"]
    assert assembled.corners(limits) == ["tt", "ss_125c_1v62", "ff_m40c_1v98"]
