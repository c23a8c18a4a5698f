# PMOS Activ 1.215 um wide, 0.005 um past the template's bottom; must fail
set nmos_width 0.50
set pmos_width 1.215
set input_name A
set input_x 0.48
