# a run 0.01 um short of Metal2's minimum area; must fail
set track_vias {{P 2 0.30} {P 2 0.69}}
