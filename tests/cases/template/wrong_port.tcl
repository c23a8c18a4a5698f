# input pin named B while the schematic has A; must fail naming both port lists
set input_name B
