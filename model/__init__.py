#------------------------------------------------------------------------------
# __init__.py  sampled z-domain model of the DLL
#------------------------------------------------------------------------------
from model.dll import Fit, FitError, Loop, UnrunPoint, step_response

__all__ = ["Fit", "FitError", "Loop", "UnrunPoint", "step_response"]
