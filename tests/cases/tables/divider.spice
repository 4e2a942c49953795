* resistor divider that ngspice solves without the kit
v1 top 0 1.2
r1 top mid 1k
r2 mid 0 3k
.control
op
print v(mid)
.endc
.end
