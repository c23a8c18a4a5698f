# PMOS source contact 0.01 um past its Activ's lower edge; must fail
set pmos_contact_enclosure -0.01
