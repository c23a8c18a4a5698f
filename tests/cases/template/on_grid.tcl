# pin A on the 0.48 um grid and devices inside the rows; must build
