slicer timing: clk-to-q delay, sampling instant, offset, energy and clock load

* supplies
vsup vdd 0 {vdd}
vss vss 0 0
vsupd vddut 0 {vdd}

* bias cell fed by the bench's reference current
iref vdd iref 50u
xbias iref nb1 nb2 dbias vdd vss bias

* clock: ramped source and a 4u/2u inverter
vck ckin 0 pulse(0 {vdd} 0.45n 40p 40p 460p 1n)
xckn ckdrv ckin vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xckp ckdrv ckin vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
vckmeter ckdrv ck 0

* demux clocks
vc500 c500 0 pulse(0 {vdd} 0.5n 40p 40p 960p 2n)
vc250 c250 0 pulse(0 {vdd} 0.5n 40p 40p 1960p 4n)

* Drive the input as chosen by mode: alternating +-amp/2 (0), a step of +-amp/2 at tstep
* after the third clock edge (1), or a constant vdc (2). The CTLE's 300 ohm is in series.
.param mode=0 amp=2m tstep=0 vdc=0
bdiff vin 0 v = {mode} == 0 ? {amp}*(v(alt) - 0.5) : {mode} == 1 ? {amp}*(v(stp) - 0.5) : {vdc}
valt alt 0 pulse(0 1 0.2n 50p 50p 0.95n 2n)
vstp stp 0 pwl(0 0 {3n + tstep - 10p} 0 {3n + tstep + 10p} 1)
bpos sp 0 v = 0.95 + v(vin)/2
bneg sn 0 v = 0.95 - v(vin)/2
rp sp inp 300
rn sn inn 300

* code: sign and a magnitude of 0 or 127
.param sign=0 full=0
vsgn sgn 0 {sign*vdd}
vmag mag 0 {full*vdd}

* slicer and its demux load
xdut inp inn ck sgn mag mag mag mag mag mag mag dbias q vddut vss slicer
xload q ck c500 c250 word0 word1 word2 word3 vdd vss demux

* The latch is bistable at the operating point, which fails to converge at slow and cold without
* a shunt on every node.
.option rshunt=1e10

.control
set num_threads=1

* delay at 2 mV
* Every measure has a name of its own and no node shares it, so one that fails leaves no figure
* rather than an old value or a node's vector.
tran 10p 6.5n
meas tran small_rise trig v(ck) val=0.6 rise=4 targ v(q) val=0.6 cross=1 td=4n
meas tran small_fall trig v(ck) val=0.6 rise=5 targ v(q) val=0.6 cross=1 td=5n
let delay = 1e12*max(small_rise, small_fall)
echo "delay_2mv_ps = $&delay"

* delay at 50 mV, energy and clock load
alterparam amp = 50m
reset
tran 10p 10.5n
meas tran large_rise trig v(ck) val=0.6 rise=8 targ v(q) val=0.6 cross=1 td=8n
meas tran large_fall trig v(ck) val=0.6 rise=9 targ v(q) val=0.6 cross=1 td=9n
let delay = 1e12*max(large_rise, large_fall)
echo "delay_50mv_ps = $&delay"
meas tran ck20 when v(ck)=0.24 rise=6
meas tran ck80 when v(ck)=0.96 rise=6
let rise = 1e12*(ck80 - ck20)
echo "clk_rise_ps = $&rise"
let isup = -i(vsupd)
meas tran qsup integ isup from=2.5n to=10.5n
let energy = 1e15*qsup*1.2/8
echo "energy_fj = $&energy"
let ick = i(vckmeter)
meas tran qck integ ick from=5.8n to=6.3n
let cap = 1e15*qck/1.2
echo "clk_cap_ff = $&cap"

* energy at code +127 with +-250 mV alternating
alterparam amp = 500m
alterparam full = 1
reset
tran 10p 10.5n
let isup = -i(vsupd)
meas tran qsup integ isup from=2.5n to=10.5n
let energy = 1e15*qsup*1.2/8
echo "energy_fullscale_fj = $&energy"

* sampling instant and offset at code 0, by bisection
alterparam full = 0
alterparam amp = 50m
set early = -150e-12
set late = 150e-12
set vlo = -10e-3
set vhi = 10e-3
repeat 12
  let mid = ($early + $late)/2
  set tmid = "$&mid"
  alterparam mode = 1
  alterparam tstep = $tmid
  reset
  tran 10p 3.9n
  meas tran qend find v(q) at=3.85n
  if qend > 0.6
    set early = $tmid
  else
    set late = $tmid
  end
  let mid = ($vlo + $vhi)/2
  set vmid = "$&mid"
  alterparam mode = 2
  alterparam vdc = $vmid
  reset
  tran 10p 3.9n
  meas tran qend find v(q) at=3.85n
  if qend > 0.6
    set vhi = $vmid
  else
    set vlo = $vmid
  end
end

* Refer the flip to the clock pin and to the zero crossing at the slicer inputs. A positive
* aperture_ps means the slicer samples after the 50 % rising crossing of clk at its pin.
let mid = ($early + $late)/2
set tflip = "$&mid"
alterparam mode = 1
alterparam tstep = $tflip
reset
tran 10p 3.9n
meas tran tedge when v(ck)=0.6 rise=3
let vdiff = v(inp) - v(inn)
meas tran tcross when vdiff=0 cross=1 from=2.7n
let aperture = 1e12*(tcross - tedge)
echo "aperture_ps = $&aperture"
let offset = 1e3*($vlo + $vhi)/2
echo "offset_mv = $&offset"
.endc
.end
