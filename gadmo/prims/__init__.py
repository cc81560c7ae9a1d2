"""Layout primitives."""

from gadmo.prims.pnp_array import pnp_array

__all__ = ["pnp_array"]
