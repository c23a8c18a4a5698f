* pass NMOS with its gate and drain at VDD; nothing else holds its source
xpass vdd vdd source 0 sg13_lv_nmos w=0.65u l=0.13u
