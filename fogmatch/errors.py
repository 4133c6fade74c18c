"""Refused parameters"""


class ParameterError(ValueError):
    """A primitive refuses a parameter, naming the value, the limit and the rule."""
