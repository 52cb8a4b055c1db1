configurations = ["signoff/small.toml"]

[bench.logic]
view = "RTL"
holds = "The logic around the model"
extracted = []

[row]
spacing = "{bench} and RTL"
