# no contact in the substrate band of the third site; must fail RH.TAP.3
set no_contact_site 2
