# substrate band 0.295 um high, 0.005 um short of RH.TAP.1; must fail RH.TAP.1
set band_vss {-0.145 0.15}
