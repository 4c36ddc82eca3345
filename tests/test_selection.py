# Path selection figures
import math

import pytest

from scirect.measure import selection


def sweep_amplitude(k):
    return 0.60 * 10 ** (-k / 20)


def hp_alone(amplitude):
    # HP alone at 2.01 V at 0.305 V per side, rising 0.36 V per dB
    return 2.01 + 0.36 * 20 * math.log10(amplitude / 0.305)


def forced(k, connection=0.0):
    return (sweep_amplitude(k), hp_alone(sweep_amplitude(k)), connection)


def test_finding_12_case_prints_minus_90_mv():
    points = [forced(k) for k in (5.5, 6.0)]
    margin = selection.selection_margin_mv(0.305, points, 2.10)
    print(f"trips 2.15 V and 2.10 V, HP alone 2.01 V at the trip: selection_margin_mv = {margin:.1f}")
    assert margin == pytest.approx(-90.0, abs=1e-6)


def test_margin_is_taken_at_the_trip_not_at_a_settled_point():
    points = [forced(k) for k in (5.5, 6.0)]
    upper = points[0][1]
    print(f"settled HP point 0.5 dB up reads {(upper - 2.10) * 1e3:+.1f} mV, the trip reads -90 mV")
    assert (upper - 2.10) * 1e3 > 0
    assert selection.selection_margin_mv(0.305, points, 2.10) < 0


def test_points_in_either_order_and_extra_points():
    points = [forced(k) for k in (4.0, 5.5, 6.0, 8.0)]
    forward = selection.selection_margin_mv(0.305, points, 2.10)
    backward = selection.selection_margin_mv(0.305, points[::-1], 2.10)
    print(f"forward {forward:.3f} mV, backward {backward:.3f} mV")
    assert forward == pytest.approx(-90.0, abs=1e-6)
    assert backward == pytest.approx(forward)


def test_interpolation_is_linear_in_db():
    # Halfway in dB between 0.1 V and 1 V is 0.316 V, not 0.55 V
    value = selection.interpolate_db(math.sqrt(0.1), [(0.1, 0.0), (1.0, 1.0)])
    print(f"value at sqrt(0.1) V: {value}")
    assert value == pytest.approx(0.5)
    assert selection.interpolate_db(0.55, [(0.1, 0.0), (1.0, 1.0)]) == pytest.approx(math.log10(5.5))


def test_trip_on_a_point_and_just_outside():
    points = [(0.30, 1.9), (0.32, 2.1)]
    assert selection.interpolate_db(0.30, points) == pytest.approx(1.9)
    assert selection.interpolate_db(0.32, points) == pytest.approx(2.1)
    for outside in (0.2999, 0.3201):
        with pytest.raises(ValueError) as error:
            selection.interpolate_db(outside, points)
        print(f"{outside} V refused: {error.value}")


@pytest.mark.parametrize("points, reconnect", [
    ([], 2.1),
    ([(0.30, 1.9, 0)], 2.1),
    ([(0.30, 1.9, 0), (0.30, 2.0, 0)], 2.1),
    ([(0.30, float("nan"), 0), (0.32, 2.1, 0)], 2.1),
    ([(0.30, 1.9, 0), (-0.32, 2.1, 0)], 2.1),
    ([(0.30, 1.9, 0), (0.32, 2.1, 0)], None),
    ([(0.30, 1.9, 0), (0.32, 2.1, 0)], 0),
    ([(0.30, "high", 0), (0.32, 2.1, 0)], 2.1),
    ([(0.30, 1.9), (0.32, 2.1)], 2.1),
    ([(0.30, 1.9, None), (0.32, 2.1, 0)], 2.1),
    ([(0.30, 1.9, float("nan")), (0.32, 2.1, 0)], 2.1),
], ids=["no points", "one point", "duplicate amplitude", "nan", "negative amplitude", "no reconnect level",
        "zero reconnect level", "text value", "no lp_connected", "lp_connected missing", "lp_connected nan"])
def test_garbled_margin_input_fails(points, reconnect):
    with pytest.raises(ValueError) as error:
        selection.selection_margin_mv(0.31, points, reconnect)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("connection", [0.5, 1.0])
def test_forced_point_that_still_conducts_is_refused(connection):
    # Finding 31: a forced-HP run whose LP path still conducts reads the drop as margin
    for points in ([forced(5.5, connection), forced(6.0)], [forced(5.5), forced(6.0, connection)]):
        with pytest.raises(ValueError) as error:
            selection.selection_margin_mv(0.305, points, 2.10)
        print(f"lp_connected = {connection} refused: {error.value}")


def connected(rails=(0.2, 0.2), s3=0.0, vout=1.0, s3_current=0.0, load=1e-5, pin=0.2):
    return selection.lp_connected(pin, rails, s3, vout, s3_current, load)


def test_connected_and_cut_off():
    assert connected(rails=(0.19, 0.195), s3=0.01) == 1.0
    assert connected(rails=(0.01, 0.005), s3=0.8, s3_current=5e-8) == 0.0
    print("connected reads 1, cut off reads 0")


def test_rail_limits_just_inside_and_outside():
    assert connected(pin=0.5, rails=(0.45, 0.5)) == 1.0
    assert connected(pin=0.5, rails=(0.4499, 0.5)) == 0.5
    assert connected(pin=0.5, rails=(0.5, 0.4499)) == 0.5
    assert connected(pin=0.5, rails=(0.05, 0.0), s3=0.9) == 0.0
    assert connected(pin=0.5, rails=(0.0501, 0.0), s3=0.9) == 0.5
    assert connected(pin=0.5, rails=(0.0, 0.0501), s3=0.9) == 0.5
    print("rails at 90 % and 10 % of the pin amplitude, and just past them, in both orders")


def test_s3_limits_just_inside_and_outside():
    assert connected(s3=0.05) == 1.0
    assert connected(s3=-0.0501) == 0.5
    assert connected(rails=(0.0, 0.0), s3=0.9, s3_current=1e-7) == 0.0
    assert connected(rails=(0.0, 0.0), s3=0.9, s3_current=-1.01e-7) == 0.5
    print("S3 at 5 % of VOUT and 1 % of the load current, and just past them")


def test_comparator_output_alone_never_connects():
    # Rails at full amplitude but S3 not conducting
    assert connected(rails=(0.2, 0.2), s3=0.5) == 0.5
    print("rails driven but 0.5 V across S3 reads 0.5")


@pytest.mark.parametrize("kwargs", [
    dict(pin=0.0), dict(pin=None), dict(rails=(0.2,)), dict(rails=None), dict(rails=(0.2, float("nan"))),
    dict(rails=(0.2, -0.1)), dict(vout=-0.1), dict(s3=None), dict(load=float("inf")), dict(s3_current="x"),
], ids=["zero pin", "missing pin", "one rail", "no rails", "nan rail", "negative rail", "negative vout",
        "missing s3", "infinite load", "text current"])
def test_garbled_connection_input_fails(kwargs):
    with pytest.raises(ValueError) as error:
        connected(**kwargs)
    print(f"refused: {error.value}")


# Crossover of two PCE curves and the drop there
def db_points(values):
    return [(sweep_amplitude(k), value) for k, value in values.items()]


def test_crossover_interpolates_in_db():
    # Gap -2 pp at k = 6 and +2 pp at k = 5, so the crossing is half a dB below k = 5
    both = db_points({7: 60.0, 6: 60.0, 5: 58.0, 4: 55.0})
    alone = db_points({7: 50.0, 6: 58.0, 5: 60.0, 4: 62.0})
    amplitude = selection.crossover_v(both, alone)
    print(f"crossover at {amplitude:.5f} V, k = 5.5 is {sweep_amplitude(5.5):.5f} V")
    assert amplitude == pytest.approx(sweep_amplitude(5.5), rel=1e-9)


def test_crossover_takes_the_last_crossing_and_either_order():
    both = db_points({7: 60.0, 6: 50.0, 5: 58.0, 4: 55.0})
    alone = db_points({7: 50.0, 6: 55.0, 5: 57.0, 4: 60.0})
    forward = selection.crossover_v(both, alone)
    backward = selection.crossover_v(both[::-1], alone[::-1])
    print(f"crossings between k = 7 and 6 and between 5 and 4; picked {forward:.5f} V")
    assert sweep_amplitude(5) < forward < sweep_amplitude(4)
    assert backward == pytest.approx(forward)


def test_crossover_is_none_when_alone_is_below_at_the_top():
    both = db_points({6: 60.0, 5: 58.0})
    alone = db_points({6: 61.0, 5: 57.999})
    assert selection.crossover_v(both, alone) is None


def test_crossover_below_the_sweep_fails():
    both = db_points({6: 60.0, 5: 58.0})
    alone = db_points({6: 60.001, 5: 59.0})
    with pytest.raises(ValueError, match="below"):
        selection.crossover_v(both, alone)


def test_crossover_refuses_garbled_curves():
    both = db_points({6: 60.0, 5: 58.0})
    with pytest.raises(ValueError, match="different amplitudes"):
        selection.crossover_v(both, db_points({6: 60.0, 4: 58.0}))
    with pytest.raises(ValueError):
        selection.crossover_v(both, [(0.3, float("nan")), (0.35, 1.0)])
    with pytest.raises(ValueError, match="at least two"):
        selection.crossover_v(both[:1], both[:1])


def test_drop_is_both_minus_alone():
    both = db_points({6: 2.0, 5: 2.4})
    alone = db_points({6: 1.5, 5: 2.1})
    drop = selection.drop_v(sweep_amplitude(5.5), both, alone)
    print(f"drop half way in dB: {drop:.4f} V, by hand (0.5 + 0.3) / 2 = 0.4 V")
    assert drop == pytest.approx(0.4, abs=1e-12)
    assert selection.drop_v(sweep_amplitude(5.5), alone, both) == pytest.approx(-0.4, abs=1e-12)
