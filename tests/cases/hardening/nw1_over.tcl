# NMOS Activ 0.615 um from NWell; must fail RH.NW.1
set nmos_top 1.135
