# a substrate band without contacts, so that it joins no rail
island P 0.50 0.60 1.00 1.10
island Q 1.50 0.60 2.00 1.10
box 0um -0.3um 5.76um 0.3um
erase psd
erase psc
rh::paint_box psd 0 -0.15 5.76 0.15
