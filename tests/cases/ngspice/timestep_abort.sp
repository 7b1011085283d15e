Transient that aborts with Timestep too small
* ----------------------------------------------------------------------------
* timestep_abort.sp: point p2 aborts, points p1 and p3 run
* ----------------------------------------------------------------------------
* Node y solves y = v(a)*(1 + y^2), which has no root once v(a) passes 0.5 V,
* so a ramp beyond 0.5 V leaves the transient nothing to converge to.
VA a 0 pwl(0 0 1n 0 2n 0.4 3n 0.4 4n 0)
R1 y 0 1k
B1 0 y I = 1m*v(a)*(1+v(y)*v(y))

.control
* point p1, the ramp stops at 0.4 V
tran 1p 5n
let rise = 0
meas tran rise when v(y)=0.1 rise=1
let fall = 0
meas tran fall when v(y)=0.2 fall=1
echo "@@ grid id=p1 rise=$&rise fall=$&fall"

* point p2, the ramp passes 0.5 V
alter @va[pwl] = [ 0 0 1n 0 2n 1.8 3n 1.8 4n 0 ]
tran 1p 5n
let rise = 0
meas tran rise when v(y)=0.1 rise=1
let fall = 0
meas tran fall when v(y)=0.2 fall=1
echo "@@ grid id=p2 rise=$&rise fall=$&fall"

* point p3, the ramp stops at 0.4 V again
alter @va[pwl] = [ 0 0 1n 0 2n 0.4 3n 0.4 4n 0 ]
tran 1p 5n
let rise = 0
meas tran rise when v(y)=0.1 rise=1
let fall = 0
meas tran fall when v(y)=0.2 fall=1
echo "@@ grid id=p3 rise=$&rise fall=$&fall"
.endc
.end
