* dividers whose netlist was cut short in the copy
rtop51 vdd n51 49k
rbottom51 n51 0 51k
rtop49 vdd n49 51k
rbottom49 n4
