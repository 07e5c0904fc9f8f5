import pytest

from simq import provenance


def test_record_and_match(tmp_path):
    (tmp_path / "a.spice").write_text("r1 a b 1k\n")
    (tmp_path / "b.sp").write_text("c1 a 0 1p\n")
    recorded = provenance.record(["b.sp", "a.spice"], root=tmp_path)
    assert list(recorded) == ["a.spice", "b.sp"]
    assert provenance.differences(recorded, root=tmp_path) == []


def test_changed_and_missing_files_are_named(tmp_path):
    (tmp_path / "a.spice").write_text("r1 a b 1k\n")
    (tmp_path / "b.sp").write_text("c1 a 0 1p\n")
    recorded = provenance.record(["a.spice", "b.sp"], root=tmp_path)
    (tmp_path / "a.spice").write_text("r1 a b 2k\n")
    (tmp_path / "b.sp").unlink()
    found = provenance.differences(recorded, root=tmp_path)
    assert found == ["a.spice: changed since the input was made", "b.sp: missing from the tree"]


def test_garbled_or_empty_records_fail(tmp_path):
    with pytest.raises(provenance.ProvenanceError):
        provenance.differences({}, root=tmp_path)
    with pytest.raises(provenance.ProvenanceError):
        provenance.differences({"a.spice": "1234"}, root=tmp_path)
    with pytest.raises(provenance.ProvenanceError):
        provenance.record(["missing.spice"], root=tmp_path)
    with pytest.raises(provenance.ProvenanceError):
        provenance.record([], root=tmp_path)
