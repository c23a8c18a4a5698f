# a via on a track the template does not have; must fail
set track_vias {{P 7 0.30} {P 7 0.70}}
