import json

import pytest

from items import verdicts


def test_round_trip(tmp_path):
    cells = {"sg13g2_buf_8": ("pass", "medians 9 %"), "sg13g2_mux2_1": ("miss", "45 %"),
             "sg13g2_xnor2_1": ("error", "no kit counterpart")}
    verdicts.write(tmp_path, "typ", "kit", cells)
    assert verdicts.read(tmp_path, "typ", "kit") == cells


def test_unknown_state_is_not_written(tmp_path):
    with pytest.raises(verdicts.VerdictError, match="True"):
        verdicts.write(tmp_path, "typ", "kit", {"sg13g2_buf_8": (True, "medians 9 %")})


def test_missing_file_fails(tmp_path):
    with pytest.raises(verdicts.VerdictError, match="missing"):
        verdicts.read(tmp_path, "typ", "kit")


@pytest.mark.parametrize("text", [
    "not json",
    '{"check": "kit", "corner": "typ"}',
    '{"check": "kit", "corner": "typ", "cells": {"x": {"state": "yes", "figure": "1 %"}}}',
    '{"check": "kit", "corner": "typ", "cells": {"x": {"passed": true, "figure": "1 %"}}}',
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
    verdicts.write(tmp_path, "typ", "direct", {"x": ("pass", "")})
    path = verdicts.verdict_path(tmp_path, "typ", "direct")
    path.rename(verdicts.verdict_path(tmp_path, "typ", "kit"))
    with pytest.raises(verdicts.VerdictError, match="not kit"):
        verdicts.read(tmp_path, "typ", "kit")
