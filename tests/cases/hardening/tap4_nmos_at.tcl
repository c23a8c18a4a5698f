# NMOS Activ exactly 1.0 um from the substrate band, the well raised to keep RH.NW.1; must pass
set nmos_top 1.15
set nwell_edge 1.78
