* Stress raw file reference
v1 one 0 1
v2 two 0 pulse(0 2 1n 1n 1n 3n 10n)
r1 one 0 1k
r2 two 0 1k
.control
tran 1n 5n 0 1n
set filetype=binary
write stress_real.raw v(one) v(two)
.endc
.end
