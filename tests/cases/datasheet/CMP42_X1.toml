# written by python -m jigsaw.qcrit screen (make qcrit-screen) from build/extracted/CMP42_X1.spice and build/extracted/HV_INV_X1.spice
cell = "CMP42_X1"
corner = "tt"
netlist = "a7382b4809ed9efc3e51429ee7bd973edb9b06df281f61201e6e27812be67d5f"
load = "2c9be6dcfb5e8d733183647d330a21a607637fc7829404d455bba1adf449c537"
loads = 4
rise_ps = 5
fall_ps = 50

[[node]]
name = "S"
state = "X1=1,X2=1,X3=1,X4=1,CI=1"
level = 1
classes = 2
held_fc = 90
upset_fc = 93

[[node]]
name = "CA"
state = "X1=1,X2=1,X3=1,X4=1,CI=1"
level = 1
classes = 2
held_fc = 91
upset_fc = 94

[[node]]
name = "CO"
state = "X1=1,X2=1,X3=1,X4=1,CI=1"
level = 1
classes = 2
held_fc = 90
upset_fc = 93

[[node]]
name = "cab"
state = "X1=1,X2=1,X3=1,X4=1,CI=1"
level = 0
classes = 4
held_fc = 61
upset_fc = 64

[[node]]
name = "cib"
state = "X1=1,X2=0,X3=1,X4=1,CI=1"
level = 0
classes = 4
held_fc = 105.93
upset_fc = 109.08

[[node]]
name = "cob"
state = "X1=1,X2=1,X3=1,X4=1,CI=1"
level = 0
classes = 4
held_fc = 60
upset_fc = 63

[[node]]
name = "sb"
state = "X1=1,X2=1,X3=1,X4=1,CI=1"
level = 0
classes = 4
held_fc = 61
upset_fc = 64

[[node]]
name = "x"
state = "X1=1,X2=1,X3=1,X4=1,CI=1"
level = 0
classes = 11
held_fc = 109.89
upset_fc = 113.12

[[node]]
name = "x12"
state = "X1=1,X2=1,X3=0,X4=1,CI=0"
level = 0
classes = 5
held_fc = 410.85
upset_fc = 420.16

[[node]]
name = "x12b"
state = "X1=1,X2=1,X3=1,X4=1,CI=1"
level = 1
classes = 5
held_fc = 1024

[[node]]
name = "x1b"
state = "X1=1,X2=1,X3=1,X4=1,CI=1"
level = 0
classes = 6
held_fc = 122.76
upset_fc = 126.25

[[node]]
name = "x34"
state = "X1=1,X2=0,X3=1,X4=1,CI=1"
level = 0
classes = 9
held_fc = 1024

[[node]]
name = "x34b"
state = "X1=0,X2=1,X3=1,X4=0,CI=1"
level = 0
classes = 9
held_fc = 344.52
upset_fc = 352.49

[[node]]
name = "x3b"
state = "X1=0,X2=1,X3=1,X4=0,CI=1"
level = 0
classes = 10
held_fc = 131.67
upset_fc = 135.34

[[node]]
name = "x4b"
state = "X1=1,X2=1,X3=1,X4=1,CI=1"
level = 0
classes = 6
held_fc = 81
upset_fc = 84

[[node]]
name = "xb"
state = "X1=0,X2=1,X3=0,X4=0,CI=0"
level = 0
classes = 5
held_fc = 107.91
upset_fc = 111.1
