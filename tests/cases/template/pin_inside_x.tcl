# as pin_clear_x, 0.005 um closer; must fail naming pin A
set output_y 2.80
set metal2_boxes {{0.88 1.40 1.08 1.80}}
