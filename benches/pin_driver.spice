* Bench pin driver: 50 ohm source resistance into the kit buffer that drives a slice pin
.subckt pin_driver in out VDD VSS
Rsource in mid 50
Xbuffer out mid VDD VSS sg13g2_buf_1
.ends
