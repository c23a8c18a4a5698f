# well band 0.295 um high, 0.005 um short of RH.TAP.2; must fail RH.TAP.2
set band_vdd {3.635 3.93}
