# RH.TAP.1 asking for a substrate band 0.005 um higher than the kit's profile; must fail
set rule_value {RH.TAP.1 min_height 0.305}
