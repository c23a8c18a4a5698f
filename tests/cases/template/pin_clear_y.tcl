# Metal2 above pin A, exactly 0.26 um from its landing; must build
set metal2_boxes {{0.38 1.965 0.58 2.565}}
