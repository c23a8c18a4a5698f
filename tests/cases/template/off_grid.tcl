# pin A 0.005 um off the 0.48 um grid; must fail naming the pin
set nmos_width 0.50
set pmos_width 1.00
set input_name A
set input_x 0.485
