# the run of metal2_past_site drawn from its upper right corner; must fail
set metal2_boxes {{0.785 2.70 0.30 2.50}}
