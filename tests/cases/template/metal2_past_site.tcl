# Metal2 0.005 um wider than one site and less tall; must fail
set metal2_boxes {{0.30 2.50 0.785 2.70}}
