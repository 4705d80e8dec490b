import json

import pytest

from items import verdicts


def test_round_trip(tmp_path):
    verdicts.write(tmp_path, "typ", "kit", {"sg13g2_buf_8": (True, "medians 9 %"), "sg13g2_mux2_1": (False, "45 %")})
    assert verdicts.read(tmp_path, "typ", "kit") == {
        "sg13g2_buf_8": (True, "medians 9 %"), "sg13g2_mux2_1": (False, "45 %")}


def test_missing_file_fails(tmp_path):
    with pytest.raises(verdicts.VerdictError, match="missing"):
        verdicts.read(tmp_path, "typ", "kit")


@pytest.mark.parametrize("text", [
    "not json",
    '{"check": "kit", "corner": "typ"}',
    '{"check": "kit", "corner": "typ", "cells": {"x": {"passed": "yes", "figure": "1 %"}}}',
    '{"check": "kit", "corner": "typ", "cells": {"x": {"figure": "1 %"}}}',
    '{"check": "kit", "corner": "typ", "cells": []}',
])
def test_garbled_file_fails(tmp_path, text):
    path = verdicts.verdict_path(tmp_path, "typ", "kit")
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(verdicts.VerdictError):
        verdicts.read(tmp_path, "typ", "kit")


def test_file_of_another_check_fails(tmp_path):
    verdicts.write(tmp_path, "typ", "direct", {"x": (True, "")})
    path = verdicts.verdict_path(tmp_path, "typ", "direct")
    path.rename(verdicts.verdict_path(tmp_path, "typ", "kit"))
    with pytest.raises(verdicts.VerdictError, match="not kit"):
        verdicts.read(tmp_path, "typ", "kit")
