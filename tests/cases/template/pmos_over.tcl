# PMOS Activ 1.245 um wide, 0.005 um past the template's bottom; must fail
set pmos_width 1.245
