# Metal2 exactly one site wide and less tall; must build
set metal2_boxes {{0.30 2.50 0.78 2.70}}
