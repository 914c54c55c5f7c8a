RC cell for the wrdata reader tests
* ==============================================================================
* rc.sp   Transient and AC wrdata files of an RC cell
* ==============================================================================

v1 a 0 dc 0 ac 1 pulse(0 1.2 5n 0.5n 0.5n 10n 40n)
r1 a b 1k
c1 b 0 1p
vm b c 0
r2 c 0 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 2n 30n 0 2n
let idd = -i(vm)
wrdata rc_tran.txt v(a) v(b) idd

ac dec 2 1e6 1e10
let lg = v(b)
let lg_mag = mag(lg)
wrdata rc_ac.txt v(b) lg_mag lg
.endc
.end
