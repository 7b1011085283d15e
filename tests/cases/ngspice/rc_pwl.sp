RC delay of a pwl ramp
* ----------------------------------------------------------------------------
* rc_pwl.sp: RC delay of a pwl ramp
* ----------------------------------------------------------------------------
VA a 0 pwl(0 0 1n 0 1.1n 1.8)
R1 a y 1k
C1 y 0 10f

.control
tran 1p 3n
let cload = @C1[capacitance]

* point s1, every measure lands
let delay = 0
meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1
let slew = 0
meas tran slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "@@ grid id=s1 cload=$&cload delay=$&delay slew=$&slew"

* point s2, the output never reaches 2.5 V
let late = 0
meas tran late trig v(a) val=0.9 rise=1 targ v(y) val=2.5 rise=1
echo "@@ grid id=s2 cload=$&cload late=$&late"
.endc
.end
