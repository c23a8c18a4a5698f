# NMOS source contact 0.065 um inside its Activ's upper edge, 0.005 um short of Cnt.c; must fail
set nmos_contact_enclosure 0.065
