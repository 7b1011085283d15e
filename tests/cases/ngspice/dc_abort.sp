DC sweep that loses its solution
* ----------------------------------------------------------------------------
* dc_abort.sp: the operating point holds, the sweep aborts at 0.6 V
* ----------------------------------------------------------------------------
* Node y solves y = v(a)*(1 + y^2), which has no root once v(a) passes 0.5 V.
VA a 0 0
R1 y 0 1k
B1 0 y I = 1m*v(a)*(1+v(y)*v(y))

.control
op
let level = v(y)
echo "@@ witness id=op level=$&level"
dc va 0 1 0.1
let level = v(y)[3]
echo "@@ sweep id=s3 level=$&level"
.endc
.end
