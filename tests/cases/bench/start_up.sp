A BSIM4 transistor that prints a variable of the start-up file, then ngspice's thread count
.model nthreads nmos level=54 version=4.7
vd d 0 1
vg g 0 1
m1 d g 0 0 nthreads w=1u l=0.2u
.control
op
let start_up_marker = $start_up_marker
print start_up_marker
* $$ is ngspice's own process number
shell grep Threads /proc/$$/status
.endc
.end
