# NMOS Activ exactly at the template's top, 0.65 um wide; must build
set nmos_width 0.65
