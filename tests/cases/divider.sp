* resistive divider for reader tests
v1 a 0 pwl(0 0 0.2n 0.4 0.6n -0.2 1n 0.1)
r1 a b 1k
r2 b 0 1k

.control
set num_threads=1
tran 0.1n 1n

* print measures, one of them failing
meas tran va_max max v(a)
meas tran vb_min min v(b)
meas tran t_cross when v(a)=0 fall=1
meas tran t_never when v(a)=5 rise=1
let vb_end = v(b)[length(v(b))-1]
echo "vb_end = $&vb_end"
print va_max

* write the vectors on the 0.1 ns grid
linearize v(a) v(b) i(v1)
set wr_singlescale
set wr_vecnames
wrdata divider_wrdata.txt v(a) v(b) i(v1)
unset wr_singlescale
wrdata divider_pairs.txt v(a) v(b)
.endc
.end
