# Promises of res_array, with empty lists of rings and dummies
cell = "res_array"
ring = []
dummy = []
