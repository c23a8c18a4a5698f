* dividers from VDD, each node named by its share of VDD in percent
rtop51 vdd n51 49k
rbottom51 n51 0 51k
rtop49 vdd n49 51k
rbottom49 n49 0 49k
rtop95 vdd n95 5k
rbottom95 n95 0 95k
rtop90 vdd n90 10k
rbottom90 n90 0 90k
rtop10 vdd n10 90k
rbottom10 n10 0 10k
rtop5 vdd n5 95k
rbottom5 n5 0 5k

* p is 92% of input a, and q is input b lifted by 4% of what lies between b and VDD
rtopp a p 8k
rbottomp p 0 92k
rtopq vdd q 96k
rbottomq q b 4k
