two-level stress case
Vdd vdd 0 1.8
xdut ina inb vdd 0 top
.end
