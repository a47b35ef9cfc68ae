"""MIST-QUAD loop model, one reference cycle a step.

`fitted_params` builds a corner's parameters from its block decks, as the model bench runs them.
`corner_params` holds the first-cut figures typed in from hand runs, which the logic bench still uses.
"""

from .fit import RingFit, fit_ring
from .loop import Codes, Mdll, N_BY_NSEL, Outputs
from .params import Params, corner_params, fitted_params
from .transfer import LockPoint, bandwidth_hz, beta, bw_range, choose_band, choose_icp, decay, lock_vctrl, operating_point

__all__ = [
    "Codes", "Outputs", "Mdll", "corner_params", "fitted_params", "Params", "RingFit", "fit_ring", "N_BY_NSEL", "LockPoint",
    "beta", "decay", "bandwidth_hz", "operating_point", "lock_vctrl", "choose_band", "choose_icp", "bw_range",
]
