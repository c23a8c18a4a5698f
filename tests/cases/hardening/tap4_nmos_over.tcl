# NMOS Activ 1.005 um from the substrate band, the well raised to keep RH.NW.1; must fail RH.TAP.4
set nmos_top 1.155
set nwell_edge 1.78
