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

* Each crossing moves the bits one at a time, 50 ps apart over 300 ps, either MSB first or LSB first.
* Jumps between the crossing pairs move the bits together and are not counted.
vcode0 drive0 0 pwl(0p {vdd} 12437p {vdd} 12487p 0 20747p 0 20797p {vdd} 28757p {vdd} 28807p 0 36067p 0 36117p {vdd} 44677p {vdd} 44727p 0 52687p 0 52737p {vdd} 65201p {vdd} 65251p 0 73511p 0 73561p {vdd} 81521p {vdd} 81571p 0 88831p 0 88881p {vdd} 97441p {vdd} 97491p 0 105451p 0 105501p {vdd} 118043p {vdd} 118093p 0 126353p 0 126403p {vdd} 134363p {vdd} 134413p 0 141673p 0 141723p {vdd} 150283p {vdd} 150333p 0 158293p 0 158343p {vdd} 170962p {vdd} 171012p 0 179272p 0 179322p {vdd} 187282p {vdd} 187332p 0 194592p 0 194642p {vdd} 203202p {vdd} 203252p 0 211212p 0 211262p {vdd})
vcode1 drive1 0 pwl(0p {vdd} 12387p {vdd} 12437p 0 20697p 0 20747p {vdd} 28807p {vdd} 28857p 0 36117p 0 36167p {vdd} 44627p {vdd} 44677p 0 52737p 0 52787p {vdd} 65151p {vdd} 65201p 0 73461p 0 73511p {vdd} 81571p {vdd} 81621p 0 88881p 0 88931p {vdd} 97391p {vdd} 97441p 0 105501p 0 105551p {vdd} 117993p {vdd} 118043p 0 126303p 0 126353p {vdd} 134413p {vdd} 134463p 0 141723p 0 141773p {vdd} 150233p {vdd} 150283p 0 158343p 0 158393p {vdd} 170912p {vdd} 170962p 0 179222p 0 179272p {vdd} 187332p {vdd} 187382p 0 194642p 0 194692p {vdd} 203152p {vdd} 203202p 0 211262p 0 211312p {vdd})
vcode2 drive2 0 pwl(0p {vdd} 12337p {vdd} 12387p 0 20647p 0 20697p {vdd} 28857p {vdd} 28907p 0 36167p 0 36217p {vdd} 44577p {vdd} 44627p 0 52787p 0 52837p {vdd} 65101p {vdd} 65151p 0 73411p 0 73461p {vdd} 81621p {vdd} 81671p 0 88931p 0 88981p {vdd} 97341p {vdd} 97391p 0 105551p 0 105601p {vdd} 117943p {vdd} 117993p 0 126253p 0 126303p {vdd} 134463p {vdd} 134513p 0 141773p 0 141823p {vdd} 150183p {vdd} 150233p 0 158393p 0 158443p {vdd} 170862p {vdd} 170912p 0 179172p 0 179222p {vdd} 187382p {vdd} 187432p 0 194692p 0 194742p {vdd} 203102p {vdd} 203152p 0 211312p 0 211362p {vdd})
vcode3 drive3 0 pwl(0p {vdd} 12287p {vdd} 12337p 0 20597p 0 20647p {vdd} 28907p {vdd} 28957p 0 36217p 0 36267p {vdd} 44527p {vdd} 44577p 0 52837p 0 52887p {vdd} 65051p {vdd} 65101p 0 73361p 0 73411p {vdd} 81671p {vdd} 81721p 0 88981p 0 89031p {vdd} 97291p {vdd} 97341p 0 105601p 0 105651p {vdd} 117893p {vdd} 117943p 0 126203p 0 126253p {vdd} 134513p {vdd} 134563p 0 141823p 0 141873p {vdd} 150133p {vdd} 150183p 0 158443p 0 158493p {vdd} 170812p {vdd} 170862p 0 179122p 0 179172p {vdd} 187432p {vdd} 187482p 0 194742p 0 194792p {vdd} 203052p {vdd} 203102p 0 211362p 0 211412p {vdd})
vcode4 drive4 0 pwl(0p {vdd} 12237p {vdd} 12287p 0 20547p 0 20597p {vdd} 28957p {vdd} 29007p 0 36267p 0 36317p {vdd} 44477p {vdd} 44527p 0 52887p 0 52937p {vdd} 65001p {vdd} 65051p 0 73311p 0 73361p {vdd} 81721p {vdd} 81771p 0 89031p 0 89081p {vdd} 97241p {vdd} 97291p 0 105651p 0 105701p {vdd} 117843p {vdd} 117893p 0 126153p 0 126203p {vdd} 134563p {vdd} 134613p 0 141873p 0 141923p {vdd} 150083p {vdd} 150133p 0 158493p 0 158543p {vdd} 170762p {vdd} 170812p 0 179072p 0 179122p {vdd} 187482p {vdd} 187532p 0 194792p 0 194842p {vdd} 203002p {vdd} 203052p 0 211412p 0 211462p {vdd})
vcode5 drive5 0 pwl(0p 0 12187p 0 12237p {vdd} 20497p {vdd} 20547p 0 29007p 0 29057p {vdd} 36317p {vdd} 36367p 0 44427p 0 44477p {vdd} 52937p {vdd} 52987p 0 58687p 0 58737p {vdd} 64951p {vdd} 65001p 0 73261p 0 73311p {vdd} 81771p {vdd} 81821p 0 89081p 0 89131p {vdd} 97191p {vdd} 97241p 0 105701p 0 105751p {vdd} 111451p {vdd} 111501p 0 117793p 0 117843p {vdd} 126103p {vdd} 126153p 0 134613p 0 134663p {vdd} 141923p {vdd} 141973p 0 150033p 0 150083p {vdd} 158543p {vdd} 158593p 0 164293p 0 164343p {vdd} 170712p {vdd} 170762p 0 179022p 0 179072p {vdd} 187532p {vdd} 187582p 0 194842p 0 194892p {vdd} 202952p {vdd} 203002p 0 211462p 0 211512p {vdd})
vcode6 drive6 0 pwl(0p 0 64901p 0 64951p {vdd} 73211p {vdd} 73261p 0 81821p 0 81871p {vdd} 89131p {vdd} 89181p 0 97141p 0 97191p {vdd} 105751p {vdd} 105801p 0 111451p 0 111501p {vdd} 170662p {vdd} 170712p 0 178972p 0 179022p {vdd} 187582p {vdd} 187632p 0 194892p 0 194942p {vdd} 202902p {vdd} 202952p 0 211512p 0 211562p {vdd})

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
tran 10p 218n 0 15p

* crossing times and codes
compose moment values 12.1370e-9 20.4470e-9 28.7570e-9 36.0670e-9 44.3770e-9 52.6870e-9 64.9013e-9 73.2113e-9 81.5213e-9 88.8313e-9 97.1413e-9 105.4513e-9 117.7429e-9 126.0529e-9 134.3629e-9 141.6729e-9 149.9829e-9 158.2929e-9 170.6618e-9 178.9718e-9 187.2818e-9 194.5918e-9 202.9018e-9 211.2118e-9
compose before values 31 32 31 32 31 32 63 64 63 64 63 64 95 96 95 96 95 96 127 0 127 0 127 0
compose after values 32 31 32 31 32 31 64 63 64 63 64 63 96 95 96 95 96 95 0 127 0 127 0 127
compose msb values 1 1 0 0 1 0 1 1 0 0 1 0 1 1 0 0 1 0 1 1 0 0 1 0
let count = 24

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

  * count clk edges between settled edges before and after the crossing
  meas tran edge0 when v(clk)=$&half rise=1 from=$&from
  meas tran edge1 when v(clk)=$&half rise=1 from=$&to
  let expected = floor((edge1 - edge0)*1e9 + 0.5)
  let seen = 0
  let worst = 0
  let last = edge0
  let more = 1
  while more > 0 and seen < 20
    let after_last = last + 1p
    meas tran next when v(clk)=$&half rise=1 from=$&after_last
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
  let clk_errors = abs(seen - expected)

  * count clkb edges the same way
  meas tran bedge0 when v(clkb)=$&half rise=1 from=$&from
  meas tran bedge1 when v(clkb)=$&half rise=1 from=$&to
  let bexpected = floor((bedge1 - bedge0)*1e9 + 0.5)
  let bseen = 0
  let last = bedge0
  let more = 1
  while more > 0 and bseen < 20
    let after_last = last + 1p
    meas tran bnext when v(clkb)=$&half rise=1 from=$&after_last
    let bseen = bseen + 1
    let last = bnext
    if bnext > bedge1 - 1p
      let more = 0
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
