# a Via1 above pin A whose Metal2 pad comes 0.255 um from the landing;
# must fail
set vias {{0.48 2.105 y}}
