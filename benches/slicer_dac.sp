slicer dac: threshold of every code issued after trimming a 32 mV input offset

* supplies
vsup vdd 0 {vdd}
vss vss 0 0

* DAC bias and its decoupling, standing in for the bias cell
ibias vdd dbias 24u
xref dbias dbias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=8
cdbias dbias 0 1p

* clock: ramped source and a 4u/2u inverter, rising edges at whole nanoseconds
vck ckin 0 pulse(0 {vdd} 0.45n 40p 40p 460p 1n)
xckn ck ckin vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xckp ck ckin vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* Search state. With sweep = 0 the code is fixed at cfix and the input at vbase. With sweep = 1
* the code steps from smin to smax every three cycles, and the input tracks the threshold by a
* successive approximation of 1.2, 0.6 and 0.3 mV, moved on by the nominal step at each new code.
.param sweep=0 cfix=0 vbase=0 smin=-127 smax=127
.param offset=32m stepnom=2.3m delta=1.2m

* tracking integrator: 1 pF, charged only in the update window after each decision
vw0 w0 0 pulse(0 1 1.6n 20p 20p 180p 3n)
vw1 w1 0 pulse(0 1 2.6n 20p 20p 180p 3n)
vw2 w2 0 pulse(0 1 3.6n 20p 20p 180p 3n)
btrack 0 track i = {sweep} * 1p / 0.2n * ({stepnom}*v(w2) - tanh(40*(v(q) - 0.6))
+ * ({delta}*v(w0) + {delta}/2*v(w1) + {delta}/4*v(w2)))
rtrack track 0 1e12
ctrack track 0 1p

* The slicer sees the bench input plus the 32 mV offset, through the CTLE's 300 ohm.
bpos sp 0 v = 0.95 + ({vbase} + v(track) + {offset})/2
bneg sn 0 v = 0.95 - ({vbase} + v(track) + {offset})/2
rp sp inp 300
rn sn inn 300

* signed code and its sign-magnitude bits, with 10 ps edges
bs sgnx 0 v = ({sweep} ? min({smax}, {smin} + max(0, floor((time - 0.85n)/3n))) : {cfix}) < 0 ? {vdd} : 0
b0 m0x 0 v = {vdd} * (floor((abs({sweep} ? min({smax}, {smin} + max(0, floor((time - 0.85n)/3n))) : {cfix}) + 0.25)/1) - 2*floor((abs({sweep} ? min({smax}, {smin} + max(0, floor((time - 0.85n)/3n))) : {cfix}) + 0.25)/2))
b1 m1x 0 v = {vdd} * (floor((abs({sweep} ? min({smax}, {smin} + max(0, floor((time - 0.85n)/3n))) : {cfix}) + 0.25)/2) - 2*floor((abs({sweep} ? min({smax}, {smin} + max(0, floor((time - 0.85n)/3n))) : {cfix}) + 0.25)/4))
b2 m2x 0 v = {vdd} * (floor((abs({sweep} ? min({smax}, {smin} + max(0, floor((time - 0.85n)/3n))) : {cfix}) + 0.25)/4) - 2*floor((abs({sweep} ? min({smax}, {smin} + max(0, floor((time - 0.85n)/3n))) : {cfix}) + 0.25)/8))
b3 m3x 0 v = {vdd} * (floor((abs({sweep} ? min({smax}, {smin} + max(0, floor((time - 0.85n)/3n))) : {cfix}) + 0.25)/8) - 2*floor((abs({sweep} ? min({smax}, {smin} + max(0, floor((time - 0.85n)/3n))) : {cfix}) + 0.25)/16))
b4 m4x 0 v = {vdd} * (floor((abs({sweep} ? min({smax}, {smin} + max(0, floor((time - 0.85n)/3n))) : {cfix}) + 0.25)/16) - 2*floor((abs({sweep} ? min({smax}, {smin} + max(0, floor((time - 0.85n)/3n))) : {cfix}) + 0.25)/32))
b5 m5x 0 v = {vdd} * (floor((abs({sweep} ? min({smax}, {smin} + max(0, floor((time - 0.85n)/3n))) : {cfix}) + 0.25)/32) - 2*floor((abs({sweep} ? min({smax}, {smin} + max(0, floor((time - 0.85n)/3n))) : {cfix}) + 0.25)/64))
b6 m6x 0 v = {vdd} * (floor((abs({sweep} ? min({smax}, {smin} + max(0, floor((time - 0.85n)/3n))) : {cfix}) + 0.25)/64) - 2*floor((abs({sweep} ? min({smax}, {smin} + max(0, floor((time - 0.85n)/3n))) : {cfix}) + 0.25)/128))
rs sgnx sgn 1k
r0 m0x m0 1k
r1 m1x m1 1k
r2 m2x m2 1k
r3 m3x m3 1k
r4 m4x m4 1k
r5 m5x m5 1k
r6 m6x m6 1k
cs sgn 0 10f
c0 m0 0 10f
c1 m1 0 10f
c2 m2 0 10f
c3 m3 0 10f
c4 m4 0 10f
c5 m5 0 10f
c6 m6 0 10f

* Slicer. The demux input is replaced by its estimated load (5 fF of gate and 10 fF of wire)
* to keep the run short, because the latch isolates q from the threshold.
xdut inp inn ck sgn m0 m1 m2 m3 m4 m5 m6 dbias q vdd vss slicer
cload q 0 15f

* integration settings for the long sweep
.option method=gear rshunt=1e10

.control
set num_threads=1

* Trim the offset by a binary search on the signed code, one decision a step because the
* simulation is noiseless (the logic takes 256).
echo "trimming"
set low = -127
set high = 127
repeat 8
  let middle = floor(($low + $high)/2)
  set mid = "$&middle"
  alterparam cfix = $mid
  reset
  tran 50p 2.9n
  meas tran qend find v(q) at=2.85n
  if qend > 0.6
    set low = $mid
  else
    set high = $mid
  end
end
set trim = $high
echo "trim_code = $trim"

* Find the threshold of the lowest code issued.
let first = $trim - 127
let last = $trim + 127
if first < -127
  let first = -127
end
if last > 127
  let last = 127
end
set smin = "$&first"
set smax = "$&last"
echo "finding the threshold of code $smin"
alterparam cfix = $smin
set low = -900e-3
set high = 900e-3
repeat 13
  let middle = ($low + $high)/2
  set mid = "$&middle"
  alterparam vbase = $mid
  reset
  tran 50p 2.9n
  meas tran qend find v(q) at=2.85n
  if qend > 0.6
    set high = $mid
  else
    set low = $mid
  end
end
let middle = ($low + $high)/2
set start = "$&middle"

* Track the threshold through every code from smin to smax in one run.
echo "sweeping codes $smin to $smax"
let count = $smax - $smin + 1
set count = "$&count"
let tstop = (3*count + 1)*1n
set tstop = "$&tstop"
alterparam sweep = 1
alterparam vbase = $start
alterparam smin = $smin
alterparam smax = $smax
reset
tran 200p $tstop

* Read each code's estimate after its last update, less the nominal step added with it.
let index = 0
let previous = 0
let step_max = -1
let step_min = 1
let lowest = 0
let highest = 0
while index < $count
  let at = (3*index + 3.85)*1n
  set at = "$&at"
  meas tran level find v(track) at=$at
  let threshold = $start + level - 2.3m
  if index eq 0
    let lowest = threshold
  else
    let step = threshold - previous
    if step > step_max
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
  end
  let previous = threshold
  let shown = 1e3*threshold
  echo "code index $&index threshold $&shown mV"
  let index = index + 1
end
let highest = previous
let reach_up_mv = 1e3*highest
let reach_down_mv = -1e3*lowest
let step_max_mv = 1e3*step_max
let step_min_mv = 1e3*step_min

* Refuse the figures when a step hit the tracker's range, because the track then lags the threshold
* The tracker reads steps of 2.3 +- 2.1 mV only.
let saturated = 0
if step_min < 0.25e-3
  let saturated = 1
end
if step_max > 4.35e-3
  let saturated = 1
end
echo "tracker_saturated = $&saturated"
if saturated eq 0
  echo "reach_up_mv = $&reach_up_mv"
  echo "reach_down_mv = $&reach_down_mv"
  echo "step_max_mv = $&step_max_mv"
  echo "step_min_mv = $&step_min_mv"
else
  echo "tracked steps ran from $&step_min_mv to $&step_max_mv mV, outside what the tracker resolves"
end
.endc
.end
