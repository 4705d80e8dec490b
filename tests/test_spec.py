import pytest

from items import spec
from items.spec import SpecError


def test_project_limits_read():
    assert spec.number("kit", "median") == pytest.approx(0.40)
    assert spec.number("nominal", "absolute_fj") == pytest.approx(0.5)


@pytest.mark.parametrize("text, message", [
    ("[kit]\nother = 1\n", r"has no \[kit\] median"),
    ("[nominal]\nrelative = 0.05\n", r"has no \[kit\] median"),
    ("kit = 3\n", r"has no \[kit\] median"),
    ('[kit]\nmedian = "0.4"\n', "not a number"),
    ("[kit]\nmedian = true\n", "not a number"),
    ("[kit\nmedian = 0.4\n", "can't read limits"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SpecError, match=message):
        spec.number("kit", "median", path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SpecError, match="can't read limits"):
        spec.read(tmp_path / "none.toml")
