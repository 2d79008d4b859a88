* Tian probe on a transconductor loop
* Every element is ideal: the loop gain has a closed form to test against.
.param gm=10e-3 rin=10e3 cin=0.2e-12 ro=100e3 co=1e-12 rf=50e3

* forward side, transconductor and its load
Rin nr 0 {rin}
Cin nr 0 {cin}
G1 out 0 nr 0 {gm}
Ro out 0 {ro}
Co out 0 {co}

* return side
Rf out nl {rf}

* probe, positive node on the forward side
Vinj nr nl dc 0 ac 1
Iinj 0 nr dc 0 ac 0

.control
set wr_singlescale
ac dec 20 1e3 1e10
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1e3 1e10
let tv = -ac1.v(nl) / ac1.v(nr)
let ti = i(vinj) / (1 - i(vinj))
unset wr_singlescale
wrdata loop.txt tv ti
wrdata loop_tv.txt tv
.endc
.end
