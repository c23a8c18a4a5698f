# a Metal2 box with a corner that is not a number; must fail
set metal2_boxes {{0.30 2.50 abc 2.70}}
