# pin A on the 0.48 um grid and devices inside the rows; must build
set nmos_width 0.50
set pmos_width 1.00
set input_name A
set input_x 0.48
