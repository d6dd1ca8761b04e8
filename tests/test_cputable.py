# ==============================================================================
# test_cputable.py  tests of the CPU table
# ==============================================================================

import pytest

from rebec import cputable


def write(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cpu.txt").write_text(text)


def test_sums_user_and_system_by_bench_and_corner(tmp_path):
    write(tmp_path, "loop", "tt", "loop 100.0 20.0\npreset_3_0.31 10.5 0.5\n")
    write(tmp_path, "ring", "ss_hot", "ring_sweep 30 0\n")
    rows = cputable.table(tmp_path)
    assert rows[("loop", "tt")] == pytest.approx(131.0)
    assert rows[("ring", "ss_hot")] == pytest.approx(30.0)


def test_garbled_line_fails(tmp_path):
    write(tmp_path, "loop", "tt", "loop 100.0 abc\n")
    with pytest.raises(cputable.TableError):
        cputable.table(tmp_path)


def test_empty_file_and_missing_tree_fail(tmp_path):
    write(tmp_path, "loop", "tt", "\n")
    with pytest.raises(cputable.TableError):
        cputable.table(tmp_path)
    with pytest.raises(cputable.TableError):
        cputable.table(tmp_path / "nothing")


def test_over_budget_is_flagged(tmp_path, capsys):
    write(tmp_path, "loop", "tt", "loop 1900 0\n")
    assert cputable.main([str(tmp_path)]) == 0
    assert "over the 30-minute run budget" in capsys.readouterr().out
