# NMOS source contact exactly 0.07 um inside its Activ's upper edge; must build
set nmos_contact_enclosure 0.07
