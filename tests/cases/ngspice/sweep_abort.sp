One transient that aborts between sweep steps
* ----------------------------------------------------------------------------
* sweep_abort.sp: steps t0 and t1 lie before the abort, t2 after it
* ----------------------------------------------------------------------------
* Node y solves y = v(a)*(1 + y^2), which has no root once v(a) passes 0.5 V,
* so the transient aborts near 1.28 ns.
VA a 0 pwl(0 0 1n 0 2n 1.8)
R1 y 0 1k
B1 0 y I = 1m*v(a)*(1+v(y)*v(y))

.control
tran 1p 3n
meas tran level find v(y) at=0.5n
echo "@@ truth id=t0 level=$&level"
meas tran level find v(y) at=1.2n
echo "@@ truth id=t1 level=$&level"
meas tran level find v(y) at=2.5n
echo "@@ truth id=t2 level=$&level"
.endc
.end
