# the Metal2 of pin_inside_y drawn before the pins; must fail alike
set metal2_boxes_before_pins {{0.38 1.96 0.58 2.56}}
