# RH.TAP.2 asking for a well band 0.005 um higher than the kit's profile; must fail
set rule_value {RH.TAP.2 min_height 0.305}
