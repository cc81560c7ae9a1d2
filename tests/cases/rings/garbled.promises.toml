# Promises of pnp_array, cut off while written
cell = "pnp_array
[[ring]
name = pnp_guard
