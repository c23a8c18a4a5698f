# NMOS Activ 0.625 um wide, 0.005 um past the template's top; must fail
set nmos_width 0.625
set pmos_width 1.00
set input_name A
set input_x 0.48
