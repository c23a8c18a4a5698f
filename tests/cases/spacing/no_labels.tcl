# islands and rails without a single label
rh::paint_box ndiff 0.50 0.60 1.00 1.10
rh::paint_box ndiff 1.50 0.60 2.00 1.10
set rail_labels 0
