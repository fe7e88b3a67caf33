"""Result files are written whole or not at all (resize_tspc/common/files.py)."""
import pytest

from resize_tspc.common import files


def test_a_failed_write_keeps_the_old_file_and_leaves_no_temporary(tmp_path):
    path = tmp_path / "report.md"
    files.write_text(path, "old\n")
    with pytest.raises(UnicodeEncodeError):
        files.write_text(path, "new \ud800")   # a lone surrogate: fails after the temporary file was opened
    assert path.read_text() == "old\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["report.md"]


def test_write_json_makes_folders_and_sorts_keys(tmp_path):
    path = files.write_json(tmp_path / "a" / "b.json", {"z": 1, "a": [1, 2]})
    assert path.read_text() == '{\n "a": [\n  1,\n  2\n ],\n "z": 1\n}\n'
