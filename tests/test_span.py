# PCE range tests
import math

import pytest

from scirect.measure import span
from scirect.measure.span import Point, SpanError


def show(result):
    print(result.describe())
    return result


def lp(*pairs):
    return [(p_in, pce, "lp") for p_in, pce in pairs]


# Interpolation within one path
def test_same_path_interpolates_at_both_ends():
    points = lp((-20, 17), (-18, 29), (-16, 45)) + [(-14, 50, "hp"), (-12, 40, "hp"), (-10, 29, "hp"), (-8, 17, "hp")]
    result = show(span.pce_range(points))

    # Lines through (-20, 17 %), (-18, 29 %) and (-10, 29 %), (-8, 17 %) meet 20 % at -19.5 and -8.5 dBm
    assert result.low.kind == result.high.kind == "interpolated"
    assert result.low.dbm == pytest.approx(-19.5)
    assert result.high.dbm == pytest.approx(-8.5)
    assert result.width_db == pytest.approx(11.0)
    assert (result.low.outside.p_in_dbm, result.low.inside.p_in_dbm) == (-20, -18)
    assert (result.high.inside.p_in_dbm, result.high.outside.p_in_dbm) == (-10, -8)


def test_change_of_path_is_not_interpolated():
    points = [(-20, 17, "lp"), (-18, 29, "hp"), (-16, 45, "hp"), (-14, 50, "hp"), (-12, 40, "hp"), (-10, 29, "hp"),
              (-8, 17, "lp")]
    result = show(span.pce_range(points))
    assert result.low.kind == result.high.kind == "path change"
    assert (result.low.dbm, result.high.dbm) == (-18, -10)
    assert result.width_db == pytest.approx(8.0)


def test_path_change_inside_a_span_keeps_it_whole():
    points = lp((-20, 25), (-18, 30)) + [(-16, 40, "hp"), (-14, 30, "hp")]
    result = show(span.pce_range(points))
    assert result.width_db == pytest.approx(6.0)
    assert len(result.runs) == 1


# Notch and sweep ends
def test_notch_breaks_the_range_and_the_wider_span_wins():
    points = lp((-20, 25), (-18, 30), (-16, 15), (-14, 28), (-12, 35), (-10, 40))
    result = show(span.pce_range(points))
    assert len(result.runs) == 2
    first, second = result.runs
    print(f"spans {first} and {second}")

    # The low span touches the low end, the high span the high end
    assert first[0] == -20
    assert first[1] == pytest.approx(-18 + 2 * 10 / 15)
    assert second[0] == pytest.approx(-16 + 2 * 5 / 13)
    assert second[1] == -10
    assert result.low.dbm == pytest.approx(second[0])
    assert result.high.kind == "sweep end"
    assert result.width_db == pytest.approx(6 - 2 * 5 / 13)
    assert result.width_db < 10


@pytest.mark.parametrize("order", ["wider first", "wider last"])
def test_unequal_spans_in_both_orders(order):
    values = [40, 35, 28, 15, 30, 25]
    if order == "wider last":
        values = values[::-1]
    points = lp(*zip([-20, -18, -16, -14, -12, -10], values))
    result = show(span.pce_range(points))
    widths = [high - low for low, high in result.runs]
    print(f"{order}: widths {widths}")
    assert widths[0] != pytest.approx(widths[1])
    assert result.width_db == pytest.approx(max(widths))
    assert result.width_db == pytest.approx(4 + 2 * 8 / 13)
    wider = 0 if order == "wider first" else 1
    assert (result.low.dbm, result.high.dbm) == pytest.approx(result.runs[wider])


def test_every_point_passing_spans_the_sweep():
    result = show(span.pce_range(lp((-20, 21), (-17, 40), (-14, 22))))
    assert result.low.kind == result.high.kind == "sweep end"
    assert result.width_db == pytest.approx(6.0)


# Threshold
@pytest.mark.parametrize("pce, width", [(20.0, 4.0), (19.999, 2.0)])
def test_point_at_the_threshold_passes(pce, width):
    points = [(-22, 10, "hp"), (-20, pce, "lp"), (-18, 30, "hp"), (-16, 30, "hp")]
    result = show(span.pce_range(points))
    assert result.width_db == pytest.approx(width)


def test_threshold_is_a_parameter():
    points = lp((-20, 17), (-18, 29))
    result = show(span.pce_range(points, threshold=15.0))
    assert result.width_db == pytest.approx(2.0)
    result = show(span.pce_range(points, threshold=23.0))
    assert result.low.dbm == pytest.approx(-19.0)


def test_no_passing_point_gives_zero_with_a_note():
    result = show(span.pce_range(lp((-20, 5), (-18, 12), (-16, 19.9))))
    assert result.width_db == 0.0
    assert result.low is None and result.high is None
    assert result.note.startswith("no point reaches 20 %")
    assert "19.900 %" in result.note


# Garbled sweeps
@pytest.mark.parametrize("points, message", [
    ([], "no points"),
    (None, "no points"),
    ([(-20, 25, "lp"), (math.nan, 30, "lp")], "P_in is nan"),
    ([(-20, 25, "lp"), (-18, math.nan, "lp")], "PCE is nan"),
    ([(-20, 25, "lp"), (-18, math.inf, "lp")], "PCE is inf"),
    ([(-20, "high", "lp")], "PCE must be a number, not 'high'"),
    ([(-20, 25, "lp"), (-20, 30, "lp")], "appears twice"),
    ([(-20, 25, "lp"), (-20, 30, "hp")], "appears twice"),
    ([(-20, 25, "lp"), (-18, 30, "mid")], "path 'mid' is none of lp, hp"),
    ([(-20, 25, "lp"), (-18, 30, None)], "no path given"),
    ([(-20, 25, "lp"), (-18, 30, "")], "no path given"),
    ([(-20, 25)], "is not"),
    ([(-20, 25, "lp", 0.3), (-18, 30, "lp")], "some points have an amplitude"),
    ([(-20, 25, "lp", 0.3), (-18, 30, "lp", 0.2)], "does not rise with the amplitude"),
])
def test_garbled_sweep_fails(points, message):
    print(f"garbled sweep {points}: expecting {message!r}")
    with pytest.raises(SpanError, match=message):
        span.pce_range(points)


def test_garbled_threshold_fails():
    with pytest.raises(SpanError, match="threshold"):
        span.pce_range(lp((-20, 25)), threshold=math.nan)


# Worse branch
def test_worse_branch_takes_the_lower_pce_and_its_path():
    rising = [Point(-20.0, 15, "lp", 0.20), Point(-18.0, 30, "lp", 0.25), Point(-16.0, 22, "hp", 0.30),
              Point(-14.0, 35, "hp", 0.35)]
    falling = [Point(-21.5, 12, "lp", 0.18), Point(-17.7, 25, "hp", 0.25), Point(-15.6, 35, "lp", 0.30),
               Point(-13.9, 35, "lp", 0.35)]
    combined = span.worse_branch(rising, falling)
    for point in combined:
        print(point.describe())
    assert [point.amplitude for point in combined] == [0.18, 0.20, 0.25, 0.30, 0.35]

    # One branch only, falling worse, rising worse, and a tie kept from the rising branch
    assert combined[0] == Point(-21.5, 12, "lp", 0.18, "falling")
    assert combined[1] == Point(-20.0, 15, "lp", 0.20, "rising")
    assert combined[2] == Point(-17.7, 25, "hp", 0.25, "falling")
    assert combined[3] == Point(-16.0, 22, "hp", 0.30, "rising")
    assert combined[4] == Point(-14.0, 35, "hp", 0.35, "rising")

    # Take the range on the combined points, where lp to hp is not interpolated
    result = show(span.pce_range(combined))
    assert result.low.kind == "path change"
    assert result.low.dbm == pytest.approx(-17.7)
    assert result.high.dbm == pytest.approx(-14.0)


def test_worse_branch_in_the_other_order():
    rising = [Point(-18.0, 25, "hp", 0.25)]
    falling = [Point(-17.7, 30, "lp", 0.25)]
    combined = span.worse_branch(rising, falling)
    print(combined[0].describe())
    assert combined == [Point(-18.0, 25, "hp", 0.25, "rising")]
    combined = span.worse_branch(falling, rising)
    assert combined == [Point(-18.0, 25, "hp", 0.25, "falling")]


@pytest.mark.parametrize("rising, falling, message", [
    ([Point(-20, 25, "lp")], [Point(-19, 30, "lp", 0.2)], "has no amplitude"),
    ([Point(-20, 25, "lp", 0.2), Point(-18, 30, "lp", 0.2)], [], "amplitude 0.2 V appears twice"),
    ([Point(-20, 25, "lp", 0.2)], [], "falling branch: no points"),
    ([Point(-20, 25, "lp", 0.2)], [Point(-19, 30, "lp", -0.2)], "must be positive"),
    ([Point(-20, 25, "lp", 0.2)], [Point(-20, 30, "lp", 0.2), Point(-20, 31, "lp", 0.25)], "appears twice"),
])
def test_garbled_branches_fail(rising, falling, message):
    print(f"garbled branches: expecting {message!r}")
    with pytest.raises(SpanError, match=message):
        span.worse_branch(rising, falling)


def test_combined_sweep_whose_power_falls_with_the_drive_fails():
    # A second steady state on the falling branch draws more power than the next input up
    rising = [Point(-18.0, 30, "lp", 0.25), Point(-17.5, 28, "lp", 0.265)]
    falling = [Point(-16.2, 20, "hp", 0.25)]
    combined = span.worse_branch(rising, falling)
    for point in combined:
        print(point.describe())
    with pytest.raises(SpanError, match="does not rise with the amplitude"):
        span.pce_range(combined)


def test_equal_spans_keep_the_lower_one():
    points = lp((-20, 25), (-18, 25), (-16, 10), (-14, 25), (-12, 25))
    points[2] = (-16, 10, "hp")
    result = show(span.pce_range(points))
    assert result.runs == ((-20, -18), (-14, -12))
    assert (result.low.dbm, result.high.dbm) == (-20, -18)
