[onehot]
h = ["h0", "h1"]
k = []
