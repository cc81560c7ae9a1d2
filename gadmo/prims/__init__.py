"""Layout primitives."""

from gadmo.prims.common import PrimitiveError
from gadmo.prims.pnp_array import check as check_pnp_array
from gadmo.prims.pnp_array import pnp_array
from gadmo.prims.res_array import check as check_res_array
from gadmo.prims.res_array import res_array

__all__ = ["PrimitiveError", "check_pnp_array", "check_res_array", "pnp_array", "res_array"]
