# P with NEAR 0.55 um to its left, drawn first, MID 0.70 um to its right
# and FAR 0.90 um above
island NEAR 0.95 0.60 1.45 1.10
island MID 3.30 0.60 3.80 1.10
island FAR 2.00 2.00 2.60 2.50
island P 2.00 0.60 2.60 1.10
