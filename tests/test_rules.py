import pytest

from tersize import rules


def test_logic_rules():
    assert rules.logic(rules.PFET, 27.0) == {"model": "pfet_01v8", "w": 27.0, "l": 0.15, "nf": 3}
    assert rules.logic(rules.NFET, 12.0)["nf"] == 1 and rules.logic(rules.NFET, 12.01)["nf"] == 2
    assert rules.logic(rules.NFET, 0.1)["w"] == rules.N_BASE
    with pytest.raises(ValueError):
        rules.logic("nfet_01v8_lvt", 1.0)
    n, p = rules.stage_sizes(48.0, 3)
    assert (n["w"], p["w"]) == pytest.approx((12.0, 12.0))
    n, p = rules.stage_sizes(1.0, 1)
    assert (n["w"], p["w"]) == pytest.approx((rules.N_BASE, rules.P_BASE))
    with pytest.raises(ValueError):
        rules.stage_sizes(0.0, 1)
    n, p = rules.line_sizes(3)
    assert (n["w"], p["w"]) == pytest.approx((3 * rules.LINE_N, rules.LINE_P))
    assert rules.line_load(3) == pytest.approx(3 * rules.LINE_N + rules.LINE_P)
    with pytest.raises(ValueError):
        rules.driver_sizes({"w": 0})
