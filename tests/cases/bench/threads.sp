A BSIM4 transistor whose operating point starts ngspice's OpenMP threads, then ngspice's thread count
.model nthreads nmos level=54 version=4.7
vd d 0 1
vg g 0 1
m1 d g 0 0 nthreads w=1u l=0.2u
.control
op
* $$ is ngspice's own process number
shell grep Threads /proc/$$/status
.endc
.end
