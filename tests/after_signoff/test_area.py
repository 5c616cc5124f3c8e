"""Area estimate against the built channel"""
from rufmatch.sizing import area

# Largest relative error of the estimate; it catches a factor of 2 in the array or the rows
TOLERANCE = 0.2


def test_estimate_matches_the_signed_off_channel(design, report):
    figure = report.get("figures", {}).get("channel.area_um2")
    assert figure, "the sign-off report has no channel.area_um2 figure"
    found = area.estimate(design["channel"], design["values"]["cap_unit"])
    print(f"  channel: estimate {found['area_um2']:.0f} um2 (rows {found['device_area_um2']:.0f}, "
          f"array {found['array_um2']:.0f}), layout {figure:.0f} um2")
    assert abs(found["area_um2"] / figure - 1) <= TOLERANCE
