# two abutting Metal2 boxes of one height, 0.50 um wide together; must fail
# naming the whole run
set metal2_boxes {{0.30 2.50 0.55 2.70} {0.55 2.50 0.80 2.70}}
