# Metal2 0.60 um wide and 0.005 um less tall; must fail
set metal2_boxes {{0.30 2.405 0.90 3.00}}
