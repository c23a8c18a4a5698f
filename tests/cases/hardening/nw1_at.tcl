# NMOS Activ exactly 0.62 um from NWell; must pass
set nmos_top 1.13
