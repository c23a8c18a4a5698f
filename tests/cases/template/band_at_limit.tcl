# RH.TAP.1 asking for exactly the kit's 0.30 um band, in a copy of the rules; must build
set rule_value {RH.TAP.1 min_height 0.30}
