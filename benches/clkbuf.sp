Clock buffer duty, skew, edges and power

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

* code 16, halfway between ck0 and ck90
vcode_high code_high 0 {vdd}
rcode_high code_high high 200
rcode_low vss low 200

xpi ck0 ck90 ck180 ck270 low low low low high low low piout vdd_pi vss pi
xbuf piout clk clkb vdd_buf vss clkbuf

* slicers on each clock, inputs at 0.95 V common mode and DAC idle
vcm cm 0 0.95
vdiff inp cm 10m
rinn cm inn 1
xslicer_even0 inp inn clk vss vss vss vss vss vss vss vss vss qeven0 vdd vss slicer
xslicer_even1 inp inn clk vss vss vss vss vss vss vss vss vss qeven1 vdd vss slicer
xslicer_odd0 inp inn clkb vss vss vss vss vss vss vss vss vss qodd0 vdd vss slicer
xslicer_odd1 inp inn clkb vss vss vss vss vss vss vss vss vss qodd1 vdd vss slicer

* demux and divider pins, and wire beyond the 30 fF in the cell, estimates
cdemux_clk clk 0 20f
cdivider_clk clk 0 10f
cwire_clk clk 0 30f
cdemux_clkb clkb 0 20f
cdivider_clkb clkb 0 10f
cwire_clkb clkb 0 30f

.control
set num_threads=1
tran 2p 12n 0 5p

* measure over the last four periods
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.2
let high = v(vdd)[0]*0.8
meas tran clk_rise when v(clk)=$&half rise=1 from=8n
meas tran clk_fall when v(clk)=$&half fall=1 from=clk_rise
meas tran clk_next when v(clk)=$&half rise=1 from=clk_fall
let before = clk_rise - 0.5n
meas tran clkb_fall when v(clkb)=$&half fall=1 from=$&before
meas tran clkb_rise when v(clkb)=$&half rise=1 from=clkb_fall
meas tran clkb_next when v(clkb)=$&half fall=1 from=clkb_rise

meas tran pi_rise when v(piout)=$&half rise=1 from=8n
meas tran pi_fall when v(piout)=$&half fall=1 from=pi_rise

meas tran rise20 when v(clk)=$&low rise=1 from=8n
meas tran rise80 when v(clk)=$&high rise=1 from=rise20
meas tran fall80 when v(clk)=$&high fall=1 from=8n
meas tran fall20 when v(clk)=$&low fall=1 from=fall80
meas tran brise20 when v(clkb)=$&low rise=1 from=8n
meas tran brise80 when v(clkb)=$&high rise=1 from=brise20
meas tran bfall80 when v(clkb)=$&high fall=1 from=8n
meas tran bfall20 when v(clkb)=$&low fall=1 from=bfall80

meas tran current_pi avg i(vsupply_pi) from=8n to=12n
meas tran current_buf avg i(vsupply_buf) from=8n to=12n

* report
let duty_clk_pct = 100*(clk_fall - clk_rise)/(clk_next - clk_rise)
let duty_clkb_pct = 100*(clkb_next - clkb_rise)/(clkb_next - clkb_fall)
let skew_rise_ps = abs(clk_rise - clkb_fall)*1e12
let skew_fall_ps = abs(clk_fall - clkb_rise)*1e12
let edge_clk_rise_ps = (rise80 - rise20)*1e12
let edge_clk_fall_ps = (fall20 - fall80)*1e12
let edge_clkb_rise_ps = (brise80 - brise20)*1e12
let edge_clkb_fall_ps = (bfall20 - bfall80)*1e12
let power_pi_mw = -current_pi*v(vdd)[0]*1e3
let power_clkbuf_mw = -current_buf*v(vdd)[0]*1e3
let period_ps = (clk_next - clk_rise)*1e12
echo "duty_clk_pct = $&duty_clk_pct"
echo "duty_clkb_pct = $&duty_clkb_pct"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "edge_clk_rise_ps = $&edge_clk_rise_ps"
echo "edge_clk_fall_ps = $&edge_clk_fall_ps"
echo "edge_clkb_rise_ps = $&edge_clkb_rise_ps"
echo "edge_clkb_fall_ps = $&edge_clkb_fall_ps"
echo "power_pi_mw = $&power_pi_mw"
echo "power_clkbuf_mw = $&power_clkbuf_mw"
echo "period_ps = $&period_ps"
let duty_pi_pct = 100*(pi_fall - pi_rise)/1n
echo "duty_pi_pct = $&duty_pi_pct"
.endc

.end
