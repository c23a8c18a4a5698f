# a net whose run lies inside another's on the same track; must fail
set track_vias {{P 2 0.30} {P 2 2.00} {Q 2 0.80} {Q 2 1.20}}
