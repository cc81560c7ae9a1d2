"""Layout primitives."""

from gadmo.prims.common import PrimitiveError
from gadmo.prims.mirror import check as check_mirror
from gadmo.prims.mirror import mirror
from gadmo.prims.pnp_array import check as check_pnp_array
from gadmo.prims.pnp_array import pnp_array
from gadmo.prims.res_array import check as check_res_array
from gadmo.prims.res_array import res_array

__all__ = ["PrimitiveError", "check_mirror", "check_pnp_array", "check_res_array", "mirror", "pnp_array", "res_array"]
