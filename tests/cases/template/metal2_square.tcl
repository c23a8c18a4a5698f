# Metal2 0.60 um wide and as tall; must build
set metal2_boxes {{0.30 2.40 0.90 3.00}}
