# Promises of pnp_array, with no ring
cell = "pnp_array"
