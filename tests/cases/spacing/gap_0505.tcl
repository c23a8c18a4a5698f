# two islands 0.505 um apart
island P 0.50 0.60 1.00 1.10
island Q 1.505 0.60 2.005 1.10
