two-device stress case
Vdd vdd 0 1.8
xdut ina inb inc vdd 0 pair
.end
