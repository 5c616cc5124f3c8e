"""Kit rule and layer tests"""
from rufmatch import tech


def test_layers_from_kit():
    found = {name: tech.layer(name) for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD",
                                                  "NWell", "ThickGateOx", "MIM", "Metal5", "TopVia1", "TopMetal1", "TEXT")}
    print(f"layers: {found}")
    assert found["Activ"] == (1, 0) and found["Metal1"] == (8, 0) and found["TopMetal1"] == (126, 0)
    assert tech.layer("Metal1", "pin") == (8, 2) and tech.layer("Metal2", "pin") == (10, 2)


def test_rules_from_kit():
    print(f"rules: Cnt_a {tech.rule('Cnt_a')}, M1_b {tech.rule('M1_b')}, Mn_a {tech.rule('Mn_a')}")
    assert tech.rule("Cnt_a") == 0.16 and tech.rule("M1_d") == 0.09
    assert tech.metal(1) == (160, 180)
    assert tech.cut(2)[0] == 190


def test_lengths_snap_up_to_grid():
    assert tech.grid() == 5
    assert tech.nm(0.16) == 160
    assert tech.nm(0.1601) == 165
    assert tech.snap(101) == 105
