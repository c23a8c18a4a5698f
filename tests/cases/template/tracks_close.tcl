# the second net on track 2 comes 0.005 um inside Metal2's space; must fail
# naming both nets
set track_vias {{P 2 0.30} {P 2 0.70} {Q 2 1.195} {Q 2 1.595}}
