# Metal2 up and right of pin A, 0.19 um off its landing in x and in y
# (0.269 um); must build
set output_y 2.80
set metal2_boxes {{0.815 1.895 1.015 2.295}}
