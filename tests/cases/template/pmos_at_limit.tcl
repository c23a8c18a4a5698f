# PMOS Activ exactly at the template's bottom, 1.21 um wide; must build
set nmos_width 0.50
set pmos_width 1.21
set input_name A
set input_x 0.48
