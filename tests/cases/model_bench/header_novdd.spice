* corner without vdd
.temp 27
