Interpolator delay over 128 codes

* supplies
vsupply vdd 0 {vdd}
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

* code counter, one step every 2.5 ns from 8.5 ns, 200 ohm drivers
.param start=6n window=2.5n
vc0 bit0 0 pulse(0 {vdd} {start+window-25p} 50p 50p {window-50p} {2*window})
vc1 bit1 0 pulse(0 {vdd} {start+2*window-25p} 50p 50p {2*window-50p} {4*window})
vc2 bit2 0 pulse(0 {vdd} {start+4*window-25p} 50p 50p {4*window-50p} {8*window})
vc3 bit3 0 pulse(0 {vdd} {start+8*window-25p} 50p 50p {8*window-50p} {16*window})
vc4 bit4 0 pulse(0 {vdd} {start+16*window-25p} 50p 50p {16*window-50p} {32*window})
vc5 bit5 0 pulse(0 {vdd} {start+32*window-25p} 50p 50p {32*window-50p} {64*window})
vc6 bit6 0 pulse(0 {vdd} {start+64*window-25p} 50p 50p {64*window-50p} {128*window})
rc0 bit0 c0 200
rc1 bit1 c1 200
rc2 bit2 c2 200
rc3 bit3 c3 200
rc4 bit4 c4 200
rc5 bit5 c5 200
rc6 bit6 c6 200

* interpolator and clock buffer
xpi ck0 ck90 ck180 ck270 c0 c1 c2 c3 c4 c5 c6 piout vdd vss pi
xbuf piout clk clkb vdd vss clkbuf

* slicer clock loads, and wire beyond the 30 fF in the cell, estimates
cslicer_clk clk 0 50f
cdemux_clk clk 0 20f
cdivider_clk clk 0 10f
cwire_clk clk 0 30f
cslicer_clkb clkb 0 50f
cdemux_clkb clkb 0 20f
cdivider_clkb clkb 0 10f
cwire_clkb clkb 0 30f

.control
set num_threads=1

tran 10p 329n 0 15p

let half = v(vdd)[0]/2
let start = 6n
let window = 2.5n
let delay = vector(129)
let k = 0
let wraps = 0

* time each code from the ck0 edge before its settled clk edge
while k < 129
  let from = start + k*window + 1.75n
  meas tran tclk when v(clk)=$&half rise=1 from=$&from
  let back = tclk - 1n
  meas tran tref when v(ck0)=$&half rise=1 from=$&back
  let raw = (tclk - tref)*1e12 + wraps*1000
  if k > 0
    if raw < delay[k-1] - 500
      let wraps = wraps + 1
      let raw = raw + 1000
    end
  end
  let delay[k] = raw
  let k = k + 1
end

* print the table and the steps, the wrap from 127 to 0 included
let step = vector(128)
let k = 0
while k < 128
  let value = delay[k]
  echo "delay_ps_c$&k = $&value"
  let step[k] = delay[k+1] - delay[k]
  let k = k + 1
end
let step_max_ps = vecmax(step)
let step_min_ps = vecmin(step)
let repeat_error_ps = delay[128] - delay[0] - 1000
let span_ps = delay[127] - delay[0]
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "repeat_error_ps = $&repeat_error_ps"
echo "span_ps = $&span_ps"
.endc

.end
