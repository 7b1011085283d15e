Two voltage sources in parallel
* ----------------------------------------------------------------------------
* singular_matrix.sp: the operating point meets a singular matrix
* ----------------------------------------------------------------------------
VA a 0 1.8
VB a 0 1.0
R1 a y 1k
C1 y 0 1f

.control
* witness
op
let level = v(y)
echo "@@ witness id=op level=$&level"

* point t0
tran 1p 3n
let level = 0
meas tran level find v(y) at=2n
echo "@@ truth id=t0 level=$&level"
.endc
.end
