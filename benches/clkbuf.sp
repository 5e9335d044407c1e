Clock buffer spacing, duty, edges and power into the slicers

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

* code 16, halfway between ck0 and ck90, loaded on the lane's clk250
vcode_high code_high 0 {vdd}
rcode_high code_high high 200
rcode_low vss low 200

xpi ck0 ck90 ck180 ck270 low low low low high low low clk250 piout vdd_pi vss pi
xbuf piout clk clkb vdd_buf vss clkbuf
xdiv clk clkb clk500 clk250 vdd vss divider

* slicers on each clock, inputs at 0.95 V common mode and DAC idle
vcm cm 0 0.95
vdiff inp cm 10m
rinn cm inn 1
xslicer_even0 inp inn clk vss vss vss vss vss vss vss vss vss qeven0 vdd vss slicer
xslicer_even1 inp inn clk vss vss vss vss vss vss vss vss vss qeven1 vdd vss slicer
xslicer_odd0 inp inn clkb vss vss vss vss vss vss vss vss vss qodd0 vdd vss slicer
xslicer_odd1 inp inn clkb vss vss vss vss vss vss vss vss vss qodd1 vdd vss slicer

* demultiplexer clock pins, 8 fF each, four on each divider output
cdemux_clk clk 0 16f
cdemux_clkb clkb 0 16f
cdemux500 clk500 0 32f
cdemux250 clk250 0 32f

.control
set num_threads=1
* The divider's clocked inverters float at DC, so every node gets a 1 Gohm shunt.
option trtol=20 rshunt=1e9
tran 5p 80n 0 20p

* The loop settles from its rail within about 40 ns. benches/clock_path.py judges the spacing,
* duty and edges over the last 20 ns.
set wr_singlescale
set wr_vecnames
wrdata clkbuf.txt v(clk) v(clkb) v(vdd)

* interpolator duty, loop state and power over the same time
let half = v(vdd)[0]/2
meas tran pi_rise when v(piout)=$&half rise=1 from=60n
meas tran pi_fall when v(piout)=$&half fall=1 from=pi_rise
meas tran pi_next when v(piout)=$&half rise=1 from=pi_fall
let duty_pi_pct = 100*(pi_fall - pi_rise)/(pi_next - pi_rise)
meas tran loop_control_v avg v(xbuf.ctl) from=60n to=80n
meas tran current_pi avg i(vsupply_pi) from=60n to=80n
meas tran current_buf avg i(vsupply_buf) from=60n to=80n
let power_pi_mw = -current_pi*v(vdd)[0]*1e3
let power_clkbuf_mw = -current_buf*v(vdd)[0]*1e3
echo "duty_pi_pct = $&duty_pi_pct"
echo "power_pi_mw = $&power_pi_mw"
echo "power_clkbuf_mw = $&power_clkbuf_mw"
.endc

.end
