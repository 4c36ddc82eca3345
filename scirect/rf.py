# Antenna, matching and sensitivity equations
import math

from .values import finite


def dbm_to_w(power_dbm):
    return 1e-3 * 10 ** (finite(power_dbm, "power_dbm") / 10)


def w_to_dbm(power_w):
    return 10 * math.log10(finite(power_w, "power_w", positive=True) / 1e-3)


def antenna_amplitude_v(available_power_w, antenna_resistance_ohm):
    """Equation (1): open-circuit amplitude of a source that can deliver P_AV into a matched load."""
    power = finite(available_power_w, "available_power_w", positive=True)
    resistance = finite(antenna_resistance_ohm, "antenna_resistance_ohm", positive=True)
    return math.sqrt(8 * resistance * power)


def available_power_w(antenna_amplitude_v, antenna_resistance_ohm):
    amplitude = finite(antenna_amplitude_v, "antenna_amplitude_v", positive=True)
    resistance = finite(antenna_resistance_ohm, "antenna_resistance_ohm", positive=True)
    return amplitude ** 2 / (8 * resistance)


def input_amplitude_v(antenna_amplitude_v, quality_factor):
    """Equation (2): rectifier input amplitude behind a matching network of loaded Q."""
    amplitude = finite(antenna_amplitude_v, "antenna_amplitude_v", positive=True)
    quality = finite(quality_factor, "quality_factor", nonnegative=True)
    return amplitude / 2 * math.sqrt(1 + quality ** 2)


def quality_factor(antenna_amplitude_v, input_amplitude_v):
    """Equation (2) solved for Q."""
    antenna = finite(antenna_amplitude_v, "antenna_amplitude_v", positive=True)
    rectifier = finite(input_amplitude_v, "input_amplitude_v", positive=True)
    boost = 2 * rectifier / antenna
    if boost < 1:
        raise ValueError(f"an input amplitude of {rectifier} V is below half the antenna amplitude {antenna} V")
    return math.sqrt(boost ** 2 - 1)


def sensitivity_w(input_amplitude_v, antenna_resistance_ohm, rectifier_resistance_ohm,
                  rectifier_capacitance_f, frequency_hz, radiation_efficiency=1.0):
    """Equation (3): least available power that gives the input amplitude across C_REC."""
    amplitude = finite(input_amplitude_v, "input_amplitude_v", positive=True)
    antenna = finite(antenna_resistance_ohm, "antenna_resistance_ohm", positive=True)
    rectifier = finite(rectifier_resistance_ohm, "rectifier_resistance_ohm", nonnegative=True)
    reactance = reactance_ohm(rectifier_capacitance_f, frequency_hz)
    efficiency = finite(radiation_efficiency, "radiation_efficiency", positive=True)
    if efficiency > 1:
        raise ValueError(f"radiation_efficiency must be at most 1, got {efficiency!r}")
    return ((antenna + rectifier) / reactance) ** 2 * amplitude ** 2 / (8 * efficiency * antenna)


def reactance_ohm(capacitance_f, frequency_hz):
    """Magnitude of a capacitor's reactance."""
    capacitance = finite(capacitance_f, "capacitance_f", positive=True)
    frequency = finite(frequency_hz, "frequency_hz", positive=True)
    return 1 / (2 * math.pi * frequency * capacitance)


def series_capacitance_f(reactance_ohm, frequency_hz):
    """Capacitor of a series R-C model whose reactance is -j X."""
    reactance = finite(reactance_ohm, "reactance_ohm", positive=True)
    frequency = finite(frequency_hz, "frequency_hz", positive=True)
    return 1 / (2 * math.pi * frequency * reactance)


def parallel_model(resistance_ohm, reactance_ohm, frequency_hz):
    """Parallel R and C of the impedance R - j X."""
    resistance = finite(resistance_ohm, "resistance_ohm", nonnegative=True)
    reactance = finite(reactance_ohm, "reactance_ohm", positive=True)
    frequency = finite(frequency_hz, "frequency_hz", positive=True)
    magnitude = resistance ** 2 + reactance ** 2
    conductance = resistance / magnitude
    susceptance = reactance / magnitude
    parallel_resistance = math.inf if conductance == 0 else 1 / conductance
    return parallel_resistance, susceptance / (2 * math.pi * frequency)
