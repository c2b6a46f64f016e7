import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "mcc.py"


@pytest.fixture(scope="module")
def mcc():
    spec = importlib.util.spec_from_file_location("mcc_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("fingers, segments, counts", [(30, 5, [6, 6, 6, 6, 6]), (15, 3, [6, 4, 5]), (17, 2, [8, 9]), (8, 2, [4, 4])])
def test_split_keeps_segments_even(mcc, fingers, segments, counts):
    assert mcc.split(fingers, segments) == counts


def test_interleave_mirrors_every_other_round(mcc):
    assert mcc.interleave(["a", "b"], 2) == ["a", "b", "b", "a"]
    assert mcc.interleave(["a", "b", "c", "d"], 3) == list("abcddcbaabcd")


def test_stages_follow_the_vdta_rules(mcc):
    sizes = mcc.stages(mcc.VDTA1)
    assert sizes["gmf"] == (120, 0.5, 24)
    assert sizes["steering"] == (150, 2, 30)
    assert sizes["gmf_load"] == (200, 1, 25)


def test_stages_need_every_parameter(mcc):
    table = {key: value for key, value in mcc.VDTA2.items() if key != "wst"}
    with pytest.raises(KeyError, match="wst"):
        mcc.stages(table)


def test_draws_the_core(mcc, tmp_path):
    mcc.main(tmp_path / "mcc.gds")
    assert (tmp_path / "mcc.gds").stat().st_size > 100_000
