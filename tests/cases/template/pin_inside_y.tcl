# as pin_clear_y, 0.005 um closer; must fail naming pin A
set metal2_boxes {{0.38 1.96 0.58 2.56}}
