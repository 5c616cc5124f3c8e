"""Wiring allowance of the sizing against extraction"""
from rufmatch.sizing import wiring

# Largest relative error of the sizing's wiring allowance
TOLERANCE = 0.25

# Largest capacitance from node 1 to node 2, which lowers Q by about 8 Cx/C1
COUPLING_MOST_F = 3e-15


def test_allowance_matches_extraction(design, extracted_channel):
    text = extracted_channel
    for net, key in (("n1", "wiring_n1"), ("bp", "wiring_bp"), ("r", "wiring_r")):
        total, _ = wiring.node_capacitance(text, net)
        allowance = design["values"][key]
        print(f"  {net}: extracted {total * 1e15:.1f} fF, allowance {allowance * 1e15:.1f} fF")
        assert abs(total / allowance - 1) <= TOLERANCE


def test_node_one_and_two_stay_apart(extracted_channel):
    coupling = wiring.node_capacitance(extracted_channel, "n1")[1].get("bp", 0.0)
    print(f"  n1 to bp: {coupling * 1e15:.3f} fF")
    assert coupling <= COUPLING_MOST_F
