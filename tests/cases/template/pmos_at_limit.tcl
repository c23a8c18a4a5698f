# PMOS Activ exactly at the template's bottom, 1.24 um wide; must build
set pmos_width 1.24
