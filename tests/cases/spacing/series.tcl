# P, the uncontacted series node M and Q in one island with two unlabelled
# gates; R in its own island 0.50 um right of Q, both M and R named on Activ
rh::paint_box ndiff 0.30 0.48 1.50 1.13
rh::poly 0.705 0.30 1.31
rh::poly 1.095 0.30 1.31
contacted P 0.45 0.805
activ_label M 0.90 0.805
contacted Q 1.35 0.805
activ_island R 2.00 0.48 2.40 1.13
