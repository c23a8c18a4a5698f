# PMOS Activ exactly 1.6 um from the well band; must pass
set pmos_bottom 2.03
