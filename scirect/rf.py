# Antenna, matching and sensitivity equations
import math


def _positive(name, value):
    if value is None or isinstance(value, bool):
        raise ValueError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return value


def _finite(name, value):
    if value is None or isinstance(value, bool):
        raise ValueError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return value


def dbm_to_w(power_dbm):
    return 1e-3 * 10 ** (_finite("power_dbm", power_dbm) / 10)


def w_to_dbm(power_w):
    return 10 * math.log10(_positive("power_w", power_w) / 1e-3)


def antenna_amplitude_v(available_power_w, antenna_resistance_ohm):
    """Equation (1): open-circuit amplitude of a source that can deliver P_AV into a matched load."""
    power = _positive("available_power_w", available_power_w)
    resistance = _positive("antenna_resistance_ohm", antenna_resistance_ohm)
    return math.sqrt(8 * resistance * power)


def available_power_w(antenna_amplitude_v, antenna_resistance_ohm):
    amplitude = _positive("antenna_amplitude_v", antenna_amplitude_v)
    resistance = _positive("antenna_resistance_ohm", antenna_resistance_ohm)
    return amplitude ** 2 / (8 * resistance)


def input_amplitude_v(antenna_amplitude_v, quality_factor):
    """Equation (2): rectifier input amplitude behind a matching network of loaded Q."""
    amplitude = _positive("antenna_amplitude_v", antenna_amplitude_v)
    quality = _finite("quality_factor", quality_factor)
    if quality < 0:
        raise ValueError(f"quality_factor must not be negative, got {quality!r}")
    return amplitude / 2 * math.sqrt(1 + quality ** 2)


def quality_factor(antenna_amplitude_v, input_amplitude_v):
    """Equation (2) solved for Q."""
    antenna = _positive("antenna_amplitude_v", antenna_amplitude_v)
    rectifier = _positive("input_amplitude_v", input_amplitude_v)
    boost = 2 * rectifier / antenna
    if boost < 1:
        raise ValueError(f"an input amplitude of {rectifier} V is below half the antenna amplitude {antenna} V")
    return math.sqrt(boost ** 2 - 1)


def sensitivity_w(input_amplitude_v, antenna_resistance_ohm, rectifier_resistance_ohm,
                  rectifier_capacitance_f, frequency_hz, radiation_efficiency=1.0):
    """Equation (3): least available power that gives the input amplitude across C_REC."""
    amplitude = _positive("input_amplitude_v", input_amplitude_v)
    antenna = _positive("antenna_resistance_ohm", antenna_resistance_ohm)
    rectifier = _finite("rectifier_resistance_ohm", rectifier_resistance_ohm)
    if rectifier < 0:
        raise ValueError(f"rectifier_resistance_ohm must not be negative, got {rectifier!r}")
    reactance = reactance_ohm(rectifier_capacitance_f, frequency_hz)
    efficiency = _positive("radiation_efficiency", radiation_efficiency)
    if efficiency > 1:
        raise ValueError(f"radiation_efficiency must be at most 1, got {efficiency!r}")
    return ((antenna + rectifier) / reactance) ** 2 * amplitude ** 2 / (8 * efficiency * antenna)


def reactance_ohm(capacitance_f, frequency_hz):
    """Magnitude of a capacitor's reactance."""
    capacitance = _positive("capacitance_f", capacitance_f)
    frequency = _positive("frequency_hz", frequency_hz)
    return 1 / (2 * math.pi * frequency * capacitance)


def series_capacitance_f(reactance_ohm, frequency_hz):
    """Capacitor of a series R-C model whose reactance is -j X."""
    reactance = _positive("reactance_ohm", reactance_ohm)
    frequency = _positive("frequency_hz", frequency_hz)
    return 1 / (2 * math.pi * frequency * reactance)


def parallel_model(resistance_ohm, reactance_ohm, frequency_hz):
    """Parallel R and C of the impedance R - j X."""
    resistance = _finite("resistance_ohm", resistance_ohm)
    if resistance < 0:
        raise ValueError(f"resistance_ohm must not be negative, got {resistance!r}")
    reactance = _positive("reactance_ohm", reactance_ohm)
    frequency = _positive("frequency_hz", frequency_hz)
    magnitude = resistance ** 2 + reactance ** 2
    conductance = resistance / magnitude
    susceptance = reactance / magnitude
    parallel_resistance = math.inf if conductance == 0 else 1 / conductance
    return parallel_resistance, susceptance / (2 * math.pi * frequency)
