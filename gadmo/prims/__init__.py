"""Layout primitives."""

from gadmo.prims.pnp_array import PrimitiveError, pnp_array
from gadmo.prims.pnp_array import check as check_pnp_array

__all__ = ["PrimitiveError", "check_pnp_array", "pnp_array"]
