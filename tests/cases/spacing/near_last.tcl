# P with FAR 0.90 um to its left, MID 0.70 um above and NEAR 0.55 um to its
# right, drawn last
island P 2.00 0.60 2.60 1.10
island FAR 0.60 0.60 1.10 1.10
island MID 2.00 1.80 2.60 2.30
island NEAR 3.15 0.60 3.65 1.10
