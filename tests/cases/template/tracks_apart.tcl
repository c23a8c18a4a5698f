# two nets on track 2 exactly Metal2's space apart, each run exactly at
# the minimum area, and a third net on track 3 over the first; must build
set track_vias {{P 2 0.30} {P 2 0.70} {Q 2 1.20} {Q 2 1.60} {R 3 0.30} {R 3 0.70}}
