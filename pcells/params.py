# ----------------------------------------------------------------------------
# params.py                        PCell parameters with their ranges
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameter:
    name:        str
    default:     float
    low:         float
    high:        float
    unit:        str
    description: str

    def check(self, cell, value):
        """The value as a float, or ParameterError when it is no number or out of range."""
        if isinstance(value, bool):
            raise ParameterError(f"{cell}: {self.name} is {value!r}, not a number in {self.unit}")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ParameterError(f"{cell}: {self.name} is {value!r}, not a number in {self.unit}") from None
        if not math.isfinite(number):
            raise ParameterError(f"{cell}: {self.name} is {value!r}, not a finite number")
        if not self.low - 1e-9 <= number <= self.high + 1e-9:
            raise ParameterError(f"{cell}: {self.name} = {number:g} {self.unit} lies outside "
                                 f"{self.low:g} to {self.high:g} {self.unit} ({self.description})")
        return round(number, 3)


def resolve(cell, declared, given):
    """Every declared parameter's value, from the given ones or the defaults.

    A name that the cell does not declare is an error, so that a misspelt
    parameter is never drawn as if it had not been asked.
    """
    names = {parameter.name: parameter for parameter in declared}
    unknown = sorted(set(given) - set(names))
    if unknown:
        known = ", ".join(names) if names else "none"
        raise ParameterError(f"{cell} has no parameter {', '.join(unknown)} (its parameters: {known})")
    return {name: parameter.check(cell, given.get(name, parameter.default))
            for name, parameter in names.items()}
