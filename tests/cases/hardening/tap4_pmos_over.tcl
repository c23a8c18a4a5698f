# PMOS Activ 1.605 um from the well band; must fail RH.TAP.4
set pmos_bottom 2.025
