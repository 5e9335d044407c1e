Interpolator delay over 128 codes and the wrap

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

* The register clock is a 500 MHz source behind 100 ohm, not the lane's clk250, so that each code
* takes 2 ns. It runs from 1 ns on and loads code 0 until start, so that the register holds code 0
* long before it is read. Its rising edge at start + k*window loads code k. The first 25 ns let the
* clock buffer's duty loop settle.
.param start=25n window=2n
vrclk rclk_src 0 pulse(0 {vdd} {start-12*window} 40p 40p {window/2-40p} {window})
rrclk rclk_src rclk 100
crclk rclk 0 10f

* Binary code counter, 200 ohm drivers. As from the logic's flops, the next code reaches the pins
* 300 ps after a register edge, so the decoder settles long before the edge that is timed.
vc0 bit0 0 pulse(0 {vdd} {start+0.3n} 50p 50p {window-50p} {2*window})
vc1 bit1 0 pulse(0 {vdd} {start+0.3n+window} 50p 50p {2*window-50p} {4*window})
vc2 bit2 0 pulse(0 {vdd} {start+0.3n+3*window} 50p 50p {4*window-50p} {8*window})
vc3 bit3 0 pulse(0 {vdd} {start+0.3n+7*window} 50p 50p {8*window-50p} {16*window})
vc4 bit4 0 pulse(0 {vdd} {start+0.3n+15*window} 50p 50p {16*window-50p} {32*window})
vc5 bit5 0 pulse(0 {vdd} {start+0.3n+31*window} 50p 50p {32*window-50p} {64*window})
vc6 bit6 0 pulse(0 {vdd} {start+0.3n+63*window} 50p 50p {64*window-50p} {128*window})
rc0 bit0 c0 200
rc1 bit1 c1 200
rc2 bit2 c2 200
rc3 bit3 c3 200
rc4 bit4 c4 200
rc5 bit5 c5 200
rc6 bit6 c6 200
cc0 c0 0 10f
cc1 c1 0 10f
cc2 c2 0 10f
cc3 c3 0 10f
cc4 c4 0 10f
cc5 c5 0 10f
cc6 c6 0 10f

* interpolator and clock buffer
xpi ck0 ck90 ck180 ck270 c0 c1 c2 c3 c4 c5 c6 rclk piout vdd_pi vss pi
xbuf piout clk clkb vdd_buf vss clkbuf

* Start the clock buffer's duty loop near where it settles, about 40 ns from a cold start
.ic v(xbuf.ctl)=0.47 v(xbuf.sense_clk)=0.3 v(xbuf.sense_clkb)=0.3

* the divider as in the lane, its outputs loaded by four demultiplexer pins each
xdiv clk clkb clk500 clk250 vdd vss divider
cdemux500 clk500 0 32f
cdemux250 clk250 0 32f

* The slicers and demultiplexers load the clocks through their gates alone (slicer 27 um of gate,
* about 68 fF, demux 8 fF a pin), so they stand here as capacitors to keep the 128-code run short.
* The clkbuf testbench drives the four slicers themselves.
cslicer_clk clk 0 136f
cdemux_clk clk 0 16f
cslicer_clkb clkb 0 136f
cdemux_clkb clkb 0 16f

.control
set num_threads=1
* The divider's clocked inverters float at DC, so every node gets a 1 Gohm shunt.
option trtol=20 rshunt=1e9
tran 10p 290n 0 25p

* Write the clocks and the code pins for the step table, which benches/clock_path.py reads
* after the run.
set wr_singlescale
set wr_vecnames
wrdata interpolator.txt v(clk) v(ck0) v(rclk) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(vdd)

* power over the whole sweep
meas tran current_pi avg i(vsupply_pi) from=25n to=285n
meas tran current_buf avg i(vsupply_buf) from=25n to=285n
let sweep_power_pi_mw = -current_pi*v(vdd)[0]*1e3
let sweep_power_clkbuf_mw = -current_buf*v(vdd)[0]*1e3
echo "sweep_power_pi_mw = $&sweep_power_pi_mw"
echo "sweep_power_clkbuf_mw = $&sweep_power_clkbuf_mw"
.endc

.end
