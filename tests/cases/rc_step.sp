RC step written with wrdata for the reader's tests
v1 in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.option method=trap
.control
set num_threads=1
tran 20p 5n
wrdata rc_step.txt v(in) v(out)
.endc
.end
