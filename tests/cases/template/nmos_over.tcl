# NMOS Activ 0.655 um wide, 0.005 um past the template's top; must fail
set nmos_width 0.655
