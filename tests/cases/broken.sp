deck that ngspice refuses
x1 a b missing_cell
v1 a 0 1
.control
op
.endc
.end
