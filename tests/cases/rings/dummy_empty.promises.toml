# Promises of res_array, a dummy entry with no keys
cell = "res_array"

[[dummy]]
