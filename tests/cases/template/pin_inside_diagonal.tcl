# as pin_clear_diagonal, 0.18 um off in x and in y (0.255 um); must fail
set output_y 2.80
set metal2_boxes {{0.805 1.885 1.005 2.285}}
