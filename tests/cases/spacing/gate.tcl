# P and Q across gate G in one island, R in its own island 0.60 um right of Q
rh::paint_box ndiff 0.30 0.48 1.11 1.13
gate 0.705 0.30 1.60 G
contacted P 0.45 0.805
contacted Q 0.96 0.805
island R 1.71 0.48 2.11 1.13
