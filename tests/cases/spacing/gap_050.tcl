# two islands 0.50 um apart
island P 0.50 0.60 1.00 1.10
island Q 1.50 0.60 2.00 1.10
