# Metal2 right of pin A, exactly 0.26 um from its landing, with pin Y
# moved up out of the way; must build
set output_y 2.80
set metal2_boxes {{0.885 1.40 1.085 1.80}}
