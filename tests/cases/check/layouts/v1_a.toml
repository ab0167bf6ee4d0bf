rule = "V1.a"
drawn_for = 190

[common]
prBoundary = [[0, 0, 1000, 1000]]
Metal1 = [[350, 350, 640, 700]]
Metal2 = [[350, 350, 640, 850]]

[inside]
Via1 = [[400, 400, 590, 590]]

[past]
Via1 = [[400, 400, 595, 590]]

[past_small]
Via1 = [[400, 400, 585, 590]]

# two squares that touch merge into one 380 nm bar
[past_touching]
Metal1 = [[350, 350, 830, 700]]
Metal2 = [[350, 350, 830, 850]]
Via1 = [[400, 400, 590, 590], [590, 400, 780, 590]]
