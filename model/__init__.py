"""MIST-QUAD loop model, one reference cycle a step.

Every number in `corner_params` is provisional. The tt figures come from block benches run by hand and one
ring bench run, and the ss and ff figures partly from the same tt curves scaled, as each line says. They are
to be replaced by a fit to block benches run at the same corner.
"""

from .fit import RingFit, fit_ring
from .loop import Codes, Mdll, N_BY_NSEL, Outputs
from .params import Params, corner_params
from .transfer import LockPoint, bandwidth_hz, beta, bw_range, choose_band, choose_icp, lock_vctrl, operating_point

__all__ = [
    "Codes", "Outputs", "Mdll", "corner_params", "Params", "RingFit", "fit_ring", "N_BY_NSEL", "LockPoint",
    "beta", "bandwidth_hz", "operating_point", "lock_vctrl", "choose_band", "choose_icp", "bw_range",
]
