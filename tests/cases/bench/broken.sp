A deck with an unknown model
v1 a 0 1
m1 a a 0 0 nomodel w=1u l=1u
.control
op
.endc
.end
