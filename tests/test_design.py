"""The design record a sizing writes (build/NAME/BLOCK/design.json): read
whole, and refused naming the file for a missing file, bytes that are not text, text that is not
JSON and a record without its keys."""
from __future__ import annotations

import pytest

from dunrake.design import DesignError, read_design


def test_a_missing_design_is_refused(tmp_path):
    with pytest.raises(DesignError, match="design.json: no design; run the sizing first"):
        read_design(tmp_path / "design.json")


@pytest.mark.parametrize("content, says", [
    (b"\x89PNG\r\n\x1a\n", "not UTF-8 text: byte 0x89 at 0"),
    (b'{"cell": "ota", ', "not JSON"),
    (b'{"cell": "ota", "ports": ["vdd"]}', "bad design record: 'devices'"),
], ids=["binary", "garbled", "no_devices"])
def test_a_bad_design_is_refused_naming_the_file(tmp_path, content, says):
    path = tmp_path / "design.json"
    path.write_bytes(content)
    with pytest.raises(DesignError) as refused:
        read_design(path)
    assert str(refused.value).startswith(f"{path}: ") and says in str(refused.value)
