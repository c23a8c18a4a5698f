# pin A 0.005 um off the 0.48 um grid; must fail naming the pin
set input_x 0.485
