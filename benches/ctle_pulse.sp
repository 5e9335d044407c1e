CTLE pulse response through a single-pole channel

* supplies
vsupply vdd 0 {vdd}

* tail reference standing in for the bias cell
ibias vdd nbias 50u
xbias nbias nbias 0 0 sg13_lv_nmos w=12u l=0.5u ng=2 m=1

* driver, 800 mV open circuit for one 500 ps bit, 60 ps ramps
vdrivep drivep 0 pwl(0 0 2n 0 2.06n 0.4 2.5n 0.4 2.56n 0)
vdriven driven 0 pwl(0 0 2n 0 2.06n -0.4 2.5n -0.4 2.56n 0)
rdrivep drivep couplep 50
rdriven driven couplen 50
ccouplep couplep padp 100n
ccouplen couplen padn 100n

* Load each pad with 31 pF, which with the 25 ohm source gives the 14 dB loss of the channel at 1 GHz.
cchannelp padp 0 31p
cchanneln padn 0 31p

* termination and the two stages
xterm padp padn vdd 0 term
x1 padp padn out1p out1n nbias vdd 0 ctle_stage
x2 out1p out1n out2p out2n nbias vdd 0 ctle_stage

* four slicers, two evaluating and two in reset, DAC at code 0
vclockhigh clockhigh 0 {vdd}
xslicer1 out2p out2n clockhigh 0 0 0 0 0 0 0 0 0 q1 vdd 0 slicer
xslicer2 out2p out2n clockhigh 0 0 0 0 0 0 0 0 0 q2 vdd 0 slicer
xslicer3 out2p out2n 0 0 0 0 0 0 0 0 0 0 q3 vdd 0 slicer
xslicer4 out2p out2n 0 0 0 0 0 0 0 0 0 0 q4 vdd 0 slicer
cwirep out2p 0 20f $ wire load estimate
cwiren out2n 0 20f $ wire load estimate

.control
set num_threads=1
tran 2p 7n

* baseline and cursors, one unit interval apart about each peak
let pad = v(padp) - v(padn)
let out = v(out2p) - v(out2n)
foreach name pad out
  meas tran {$name}_base avg $name from=1n to=1.9n
  meas tran {$name}_peak max $name from=2n to=5n
  let half = {$name}_peak/2
  meas tran {$name}_thalf when $name=half rise=1
  let tstart = {$name}_thalf
  let slope = deriv($name)
  meas tran {$name}_tpeak when slope=0 fall=1 from=$&tstart
  let tpre = {$name}_tpeak - 500p
  let tpost1 = {$name}_tpeak + 500p
  let tpost2 = {$name}_tpeak + 1000p
  meas tran {$name}_pre find $name at=$&tpre
  meas tran {$name}_post1 find $name at=$&tpost1
  meas tran {$name}_post2 find $name at=$&tpost2
  let main = {$name}_peak - {$name}_base
  let main_mv = main*1e3
  let pre_pct = 100*({$name}_pre - {$name}_base)/main
  let post1_pct = 100*({$name}_post1 - {$name}_base)/main
  let post2_pct = 100*({$name}_post2 - {$name}_base)/main
  echo "{$name}_main_cursor_mv = $&main_mv"
  echo "{$name}_precursor_pct = $&pre_pct"
  echo "{$name}_postcursor1_pct = $&post1_pct"
  echo "{$name}_postcursor2_pct = $&post2_pct"
end
.endc
.end
