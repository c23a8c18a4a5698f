# input pin named B while the schematic has A; must fail naming both port lists
set nmos_width 0.50
set pmos_width 1.00
set input_name B
set input_x 0.48
