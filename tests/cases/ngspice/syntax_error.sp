RC deck with an unknown subcircuit
* ----------------------------------------------------------------------------
* syntax_error.sp: deck that ngspice rejects
* ----------------------------------------------------------------------------
VA a 0 pwl(0 0 1n 0 1.1n 1.8)
R1 a y 1k
X1 y 0 no_such_cell

.control
tran 1p 3n
echo "@@ grid id=s1 cload=0"
.endc
.end
