# a via whose x is not a number; must fail
set track_vias {{P 2 0.30} {P 2 abc}}
