# Promises of res_array, a dummy list that holds a string
cell = "res_array"
dummy = ["res_dummies"]
