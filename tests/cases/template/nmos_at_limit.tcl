# NMOS Activ exactly at the template's top, 0.62 um wide; must build
set nmos_width 0.62
set pmos_width 1.00
set input_name A
set input_x 0.48
