from .figures import evaluate, extremes, phase_step
from .parameters import ModelError, ParameterError

__all__ = ["evaluate", "extremes", "phase_step", "ModelError", "ParameterError"]
