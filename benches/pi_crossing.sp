Interpolator quadrant crossings with skewed code bits

* supplies, one for each block
vsupply_pi vdd_pi 0 {vdd}
vsupply_buf vdd_buf 0 {vdd}
vsupply_load vdd 0 {vdd}
vground vss 0 0

* quadrature clocks at 1 GHz with 40 ps ramps, 100 ohm source
vck0 src0 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
vck90 src90 0 pulse(0 {vdd} 250p 40p 40p 460p 1n)
vck180 src180 0 pulse(0 {vdd} 500p 40p 40p 460p 1n)
vck270 src270 0 pulse(0 {vdd} 750p 40p 40p 460p 1n)
rck0 src0 ck0 100
rck90 src90 ck90 100
rck180 src180 ck180 100
rck270 src270 ck270 100

* Each crossing spreads the moving bits over 300 ps. With the MSB first, the top moving bit leads
* the rest by 250 ps. With the LSB first, the lower bits lead and the top moving bit trails by 300 ps.
* Jumps between the crossing pairs move the bits together and are not counted.
vcode0 drive0 0 pwl(0p {vdd} 11437p {vdd} 11487p 0 18187p 0 18237p {vdd} 24637p {vdd} 24687p 0 31387p 0 31437p {vdd} 41901p {vdd} 41951p 0 48651p 0 48701p {vdd} 55101p {vdd} 55151p 0 61851p 0 61901p {vdd} 72443p {vdd} 72493p 0 79193p 0 79243p {vdd} 85643p {vdd} 85693p 0 92393p 0 92443p {vdd} 103062p {vdd} 103112p 0 109812p 0 109862p {vdd} 116262p {vdd} 116312p 0 123012p 0 123062p {vdd})
vcode1 drive1 0 pwl(0p {vdd} 11424p {vdd} 11474p 0 18174p 0 18224p {vdd} 24650p {vdd} 24700p 0 31400p 0 31450p {vdd} 41891p {vdd} 41941p 0 48641p 0 48691p {vdd} 55111p {vdd} 55161p 0 61861p 0 61911p {vdd} 72430p {vdd} 72480p 0 79180p 0 79230p {vdd} 85655p {vdd} 85705p 0 92405p 0 92455p {vdd} 103052p {vdd} 103102p 0 109802p 0 109852p {vdd} 116272p {vdd} 116322p 0 123022p 0 123072p {vdd})
vcode2 drive2 0 pwl(0p {vdd} 11412p {vdd} 11462p 0 18162p 0 18212p {vdd} 24662p {vdd} 24712p 0 31412p 0 31462p {vdd} 41881p {vdd} 41931p 0 48631p 0 48681p {vdd} 55121p {vdd} 55171p 0 61871p 0 61921p {vdd} 72418p {vdd} 72468p 0 79168p 0 79218p {vdd} 85668p {vdd} 85718p 0 92418p 0 92468p {vdd} 103042p {vdd} 103092p 0 109792p 0 109842p {vdd} 116282p {vdd} 116332p 0 123032p 0 123082p {vdd})
vcode3 drive3 0 pwl(0p {vdd} 11399p {vdd} 11450p 0 18150p 0 18200p {vdd} 24674p {vdd} 24724p 0 31425p 0 31474p {vdd} 41871p {vdd} 41921p 0 48621p 0 48671p {vdd} 55131p {vdd} 55181p 0 61881p 0 61931p {vdd} 72405p {vdd} 72455p 0 79155p 0 79205p {vdd} 85680p {vdd} 85730p 0 92430p 0 92480p {vdd} 103032p {vdd} 103082p 0 109782p 0 109832p {vdd} 116292p {vdd} 116342p 0 123042p 0 123092p {vdd})
vcode4 drive4 0 pwl(0p {vdd} 11387p {vdd} 11437p 0 18137p 0 18187p {vdd} 24687p {vdd} 24737p 0 31437p 0 31487p {vdd} 41861p {vdd} 41911p 0 48611p 0 48661p {vdd} 55141p {vdd} 55191p 0 61891p 0 61941p {vdd} 72393p {vdd} 72443p 0 79143p 0 79193p {vdd} 85693p {vdd} 85743p 0 92443p 0 92493p {vdd} 103022p {vdd} 103072p 0 109772p 0 109822p {vdd} 116302p {vdd} 116352p 0 123052p 0 123102p {vdd})
vcode5 drive5 0 pwl(0p 0 11137p 0 11187p {vdd} 17887p {vdd} 17937p 0 24937p 0 24987p {vdd} 31687p {vdd} 31737p 0 36387p 0 36437p {vdd} 41851p {vdd} 41901p 0 48601p 0 48651p {vdd} 55151p {vdd} 55201p 0 61901p 0 61951p {vdd} 66851p {vdd} 66901p 0 72143p 0 72193p {vdd} 78893p {vdd} 78943p 0 85943p 0 85993p {vdd} 92693p {vdd} 92743p 0 97393p 0 97443p {vdd} 103012p {vdd} 103062p 0 109762p 0 109812p {vdd} 116312p {vdd} 116362p 0 123062p 0 123112p {vdd})
vcode6 drive6 0 pwl(0p 0 41601p 0 41651p {vdd} 48351p {vdd} 48401p 0 55401p 0 55451p {vdd} 62151p {vdd} 62201p 0 66851p 0 66901p {vdd} 102762p {vdd} 102812p 0 109512p 0 109562p {vdd} 116562p {vdd} 116612p 0 123312p 0 123362p {vdd})

* routed code lines, 1 kohm flop drive and wire
rcode0 drive0 c0 1k
rcode1 drive1 c1 1k
rcode2 drive2 c2 1k
rcode3 drive3 c3 1k
rcode4 drive4 c4 1k
rcode5 drive5 c5 1k
rcode6 drive6 c6 1k
cwire_c0 c0 0 10f
cwire_c1 c1 0 10f
cwire_c2 c2 0 10f
cwire_c3 c3 0 10f
cwire_c4 c4 0 10f
cwire_c5 c5 0 10f
cwire_c6 c6 0 10f

xpi ck0 ck90 ck180 ck270 c0 c1 c2 c3 c4 c5 c6 piout vdd_pi vss pi
xbuf piout clk clkb vdd_buf vss clkbuf

* slicers on each clock, inputs at 0.95 V common mode and DAC idle
vcm cm 0 0.95
vdiff inp cm 10m
rinn cm inn 1
xslicer_even0 inp inn clk vss vss vss vss vss vss vss vss vss qeven0 vdd vss slicer
xslicer_even1 inp inn clk vss vss vss vss vss vss vss vss vss qeven1 vdd vss slicer
xslicer_odd0 inp inn clkb vss vss vss vss vss vss vss vss vss qodd0 vdd vss slicer
xslicer_odd1 inp inn clkb vss vss vss vss vss vss vss vss vss qodd1 vdd vss slicer

* demux and divider pins and wire, estimates until the cells are placed
cdemux_clk clk 0 20f
cdivider_clk clk 0 10f
cwire_clk clk 0 60f
cdemux_clkb clkb 0 20f
cdivider_clkb clkb 0 10f
cwire_clkb clkb 0 60f

.control
set num_threads=1
tran 10p 129n 0 15p

* crossing times and codes
compose moment values 11.1370e-9 17.8870e-9 24.6370e-9 31.3870e-9 41.6013e-9 48.3513e-9 55.1013e-9 61.8513e-9 72.1429e-9 78.8929e-9 85.6429e-9 92.3929e-9 102.7618e-9 109.5118e-9 116.2618e-9 123.0118e-9
compose before values 31 32 31 32 63 64 63 64 95 96 95 96 127 0 127 0
compose after values 32 31 32 31 64 63 64 63 96 95 96 95 0 127 0 127
compose msb values 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0
let count = 16

let half = v(vdd)[0]/2
let edge_errors = 0
let period_error = 0
let k = 0
while k < count
  let t = moment[k]
  let from = t - 2.5n
  let to = t + 4.5n
  let phase_ps = (t - floor(t*1e9)*1e-9)*1e12
  let start_code = before[k]
  let end_code = after[k]
  let first = msb[k]
  let worst = 0

  * count clk edges between settled edges before and after the crossing
  let edge0 = 0
  let edge1 = 0
  meas tran edge0 when v(clk)=$&half rise=1 from=$&from
  meas tran edge1 when v(clk)=$&half rise=1 from=$&to
  let seen = 0
  let expected = floor((edge1 - edge0)*1e9 + 0.5)
  let last = edge0
  let more = 1
  if edge0 < from or edge1 < to
    * a clock that stops counts as one error
    let expected = seen + 1
    let worst = 1000
    let more = 0
  end
  while more > 0
    let after_last = last + 20p
    let next = 0
    meas tran next when v(clk)=$&half rise=1 from=$&after_last
    if next < after_last
      let more = 0
    else
      let seen = seen + 1
      let deviation = abs(next - last - 1n)*1e12
      if deviation > worst
        let worst = deviation
      end
      let last = next
      if next > edge1 - 1p
        let more = 0
      end
    end
  end
  let clk_errors = abs(seen - expected)

  * count clkb edges between settled edges before and after the crossing
  let bedge0 = 0
  let bedge1 = 0
  meas tran bedge0 when v(clkb)=$&half rise=1 from=$&from
  meas tran bedge1 when v(clkb)=$&half rise=1 from=$&to
  let bseen = 0
  let bexpected = floor((bedge1 - bedge0)*1e9 + 0.5)
  let last = bedge0
  let more = 1
  if bedge0 < from or bedge1 < to
    * a clock that stops counts as one error
    let bexpected = bseen + 1
    let more = 0
  end
  while more > 0
    let after_last = last + 20p
    let next = 0
    meas tran next when v(clkb)=$&half rise=1 from=$&after_last
    if next < after_last
      let more = 0
    else
      let bseen = bseen + 1
      let last = next
      if next > bedge1 - 1p
        let more = 0
      end
    end
  end
  let clkb_errors = abs(bseen - bexpected)

  let edge_errors = edge_errors + clk_errors + clkb_errors
  if worst > period_error
    let period_error = worst
  end
  echo "crossing $&start_code to $&end_code (msb first $&first) at phase $&phase_ps ps: clk $&seen of $&expected edges, clkb $&bseen of $&bexpected, worst period deviation $&worst ps"
  let k = k + 1
end

* report
meas tran current_pi avg i(vsupply_pi) from=6n
let pi_power_mw = -current_pi*v(vdd)[0]*1e3
echo "pi_edge_errors = $&edge_errors"
echo "pi_period_error_ps = $&period_error"
echo "pi_crossing_power_mw = $&pi_power_mw"
.endc

.end
