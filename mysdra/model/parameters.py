"""Model parameters

One corner's parameters live in a JSON object whose keys are exactly the
fields of Parameters, in SI units.
"""
import dataclasses
import json
import math


class ParameterError(ValueError):
    """A parameter file or value that the model cannot use."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    corner: str
    temperature: float
    supply: float
    sense_resistance: float
    tap_attenuation: float
    filter_pole: float
    integrator_unity: float
    integrator_gain: float
    inphase_offset: float
    quadrature_offset: float
    multiplier_gain: float
    multiplier_pole: float
    multiplier_offset: float
    current_gain: float
    current_pole: float
    reference_peak: float
    edge_delay: float
    pin_capacitance: float
    reference_resistance: float
    reference_capacitance: float
    side_resistance: float
    side_capacitance: float
    multiplier_noise: float
    current_noise: float
    noise_corner: float
    servo_noise: float
    servo_first_resistance: float
    servo_first_capacitance: float
    servo_second_resistance: float
    servo_second_capacitance: float
    servo_transconductance: float
    servo_pole: float
    filter_leg_resistance: float
    control_leg_resistance: float
    inphase_dda_noise: float
    quadrature_dda_noise: float

    def __post_init__(self):
        check(self)


POSITIVE = ("supply", "sense_resistance", "tap_attenuation", "filter_pole", "integrator_unity",
            "integrator_gain", "multiplier_gain", "multiplier_pole", "current_gain", "current_pole",
            "reference_peak", "pin_capacitance", "reference_resistance", "reference_capacitance",
            "side_resistance", "side_capacitance", "servo_first_resistance", "servo_first_capacitance",
            "servo_second_resistance", "servo_second_capacitance", "servo_transconductance", "servo_pole",
            "filter_leg_resistance", "control_leg_resistance")
NOT_NEGATIVE = ("multiplier_noise", "current_noise", "noise_corner", "servo_noise", "inphase_dda_noise",
                "quadrature_dda_noise")
NAMES = tuple(field.name for field in dataclasses.fields(Parameters))


def check(parameters):
    """Raise ParameterError unless every value is usable."""
    if not isinstance(parameters.corner, str) or not parameters.corner:
        raise ParameterError("corner must be a non-empty string")
    for name in NAMES[1:]:
        value = getattr(parameters, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ParameterError(f"{name} is not finite: {value!r}")
    for name in POSITIVE:
        if getattr(parameters, name) <= 0:
            raise ParameterError(f"{name} must be positive, not {getattr(parameters, name)!r}")
    for name in NOT_NEGATIVE:
        if getattr(parameters, name) < 0:
            raise ParameterError(f"{name} must not be negative, not {getattr(parameters, name)!r}")
    if parameters.tap_attenuation >= 1:
        raise ParameterError(f"tap_attenuation must be below 1, not {parameters.tap_attenuation!r}")


def load(path):
    """Read one corner's parameters from a JSON file."""
    try:
        with open(path, encoding="utf-8") as file:
            data = json.load(file)
    except OSError as error:
        raise ParameterError(f"cannot read parameter file {path}: {error.strerror}") from error
    except ValueError as error:
        raise ParameterError(f"parameter file {path} is not valid JSON: {error}") from error
    if not isinstance(data, dict):
        raise ParameterError(f"parameter file {path} does not hold one JSON object")

    # exactly the known keys
    missing = [name for name in NAMES if name not in data]
    unknown = sorted(name for name in data if name not in NAMES)
    if missing:
        raise ParameterError(f"parameter file {path} lacks {', '.join(missing)}")
    if unknown:
        raise ParameterError(f"parameter file {path} has unknown keys {', '.join(unknown)}")

    try:
        return Parameters(**data)
    except ParameterError as error:
        raise ParameterError(f"parameter file {path}: {error}") from error


def save(parameters, path):
    """Write one corner's parameters to a JSON file."""
    check(parameters)
    with open(path, "w", encoding="utf-8") as file:
        json.dump(dataclasses.asdict(parameters), file, indent=2)
        file.write("\n")
