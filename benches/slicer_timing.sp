slicer timing: decision delay at 1 mV, 10 mV and the largest input, energy and clock load

* supplies
vsup vdd 0 {vdd}
vss vss 0 0
vsupd vddut 0 {vdd}

* bias cell fed by the bench's reference current
* The slicer takes dref0. The other three references each feed a diode like a slicer's own.
iref vdd iref 50u
xbias iref nb1 nb2 dref0 dref1 dref2 dref3 vdd vss bias
xload1 dref1 dref1 vss vss sg13_lv_nmos w=1u l=10u ng=1 m=4
xload2 dref2 dref2 vss vss sg13_lv_nmos w=1u l=10u ng=1 m=4
xload3 dref3 dref3 vss vss sg13_lv_nmos w=1u l=10u ng=1 m=4

* clock: ramped source and the clock buffer's last two stages
* The run starts with the clock low, so the DAC units start in saturation as they run. The
* capacitor stands for the partner slicer's clock pin, the divider and the route.
vck ckin 0 pulse(0 {vdd} 0.45n 40p 40p 460p 1n)
xckbn ckdrv ckin vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xckbp ckdrv ckin vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xckcn ck ckdrv vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1
xckcp ck ckdrv vdd vdd sg13_lv_pmos w=36u l=0.13u ng=1 m=1
cckload ck 0 110f $ partner slicer pin, divider, demultiplexer clocks and route, estimate
vckmeter ck ckdut 0

* demultiplexer clocks
vc500 c500 0 pulse(0 {vdd} 0.5n 40p 40p 960p 2n)
vc250 c250 0 pulse(0 {vdd} 0.5n 40p 40p 1960p 4n)

* input: alternating +-amp/2 behind the CTLE's 300 ohm, from the CTLE output common mode
* The input changes half a period away from the rising clock, so each decision follows one of
* the other sign.
.param amp=2m cm=0.92
valt alt 0 pulse(0 1 1n 40p 40p 960p 2n)
bpos sp 0 v = {cm} + {amp}*(v(alt) - 0.5)/2
bneg sn 0 v = {cm} - {amp}*(v(alt) - 0.5)/2
rp sp inp 300
rn sn inn 300

* slicer at code 0 and its demultiplexer
xdut inp inn ckdut vss vss vss vss vss vss vss vss dref0 q vddut vss slicer
xdemux q ckdut c500 c250 word0 word1 word2 word3 vdd vss demux

* The latches are bistable at the operating point, which fails to converge at -40 C without a
* shunt on every node.
.option rshunt=1e10

.control
set num_threads=1

* Run each amplitude, and read the decisions at the rising edges 3 to 6 (3 and 4 for the largest
* input, which is read only for its fastest decision). Edge k samples +amp/2
* for even k and -amp/2 for odd k, so q must be high from edge k on for even k and low for odd
* k, and must still be so just before edge k+1. A decision that is wrong there was either
* decided wrong or erased, and it is counted as lost. Every measure has its own name and a
* sentinel, so a measure that fails never leaves a figure.
foreach run 1mv 10mv 350mv
  if $run = 1mv
    alterparam amp = 2m
  end
  if $run = 10mv
    alterparam amp = 20m
  end
  if $run = 350mv
    alterparam amp = 700m
  end
  reset
  if $run = 350mv
    tran 2p 5.2n
  else
    tran 2p 7.2n
  end
  let worst = 0
  let fastest = 1
  let lost = 0
  let k = 3
  let last = 6
  if $run = 350mv
    let last = 4
  end
  while k <= last
    let te_$&k = -1
    let tq_$&k = -1
    let qe_$&k = -1
    meas tran te_$&k when v(ckdut)=0.6 rise=$&k
    let from = te_$&k
    let until = from + 0.99e-9
    meas tran tq_$&k when v(q)=0.6 cross=1 from=$&from to=$&until
    meas tran qe_$&k find v(q) at=$&until
    let want = 1 - k + 2*floor(k/2)
    let got = 0
    if qe_$&k > 0.6
      let got = 1
    end
    let bad = 0
    if abs(got - want) > 0.5
      let bad = 1
    end
    if tq_$&k < 0
      let bad = 1
    end
    if te_$&k < 0
      let bad = 1
    end
    let delay = tq_$&k - te_$&k
    if bad > 0.5
      let lost = lost + 1
    else
      if delay > worst
        let worst = delay
      end
      if delay < fastest
        let fastest = delay
      end
    end
    let k = k + 1
  end
  let count = last - 2
  echo "$run: lost $&lost of $&count"

  if $run = 1mv
    echo "lost_1mv = $&lost"
    if lost < 0.5
      let figure = 1e12*worst
      echo "decision_1mv_ps = $&figure"
    end
  end
  if $run = 10mv
    echo "lost_10mv = $&lost"
    if lost < 0.5
      let figure = 1e12*worst
      echo "decision_10mv_ps = $&figure"
    end

    * energy over edges 3 to 6 and the charge into the clock pin on one rising edge
    let isup = -i(vsupd)
    meas tran qsup integ isup from=2.45n to=6.45n
    let supply = v(vddut)[0]
    let energy = 1e15*qsup*supply/4
    echo "energy_fj = $&energy"
    let ick = i(vckmeter)
    meas tran qck integ ick from=4.35n to=4.85n
    let cap = 1e15*qck/supply
    echo "clk_cap_ff = $&cap"
  end
  if $run = 350mv
    echo "lost_350mv = $&lost"
    if lost < 0.5
      let figure = 1e12*fastest
      echo "decision_fastest_ps = $&figure"
    end
  end
end
.endc
.end
