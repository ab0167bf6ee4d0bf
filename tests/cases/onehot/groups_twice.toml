[onehot]
h = ["h0", "h1"]
k = ["k0", "H1"]
