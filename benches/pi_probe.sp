Interpolator waveform probe

vsupply vdd 0 {vdd}
vground vss 0 0

vck0 src0 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
vck90 src90 0 pulse(0 {vdd} 250p 40p 40p 460p 1n)
vck180 src180 0 pulse(0 {vdd} 500p 40p 40p 460p 1n)
vck270 src270 0 pulse(0 {vdd} 750p 40p 40p 460p 1n)
rck0 src0 ck0 100
rck90 src90 ck90 100
rck180 src180 ck180 100
rck270 src270 ck270 100

.param code=111 next=112 at=2n
vc0 b0 0 pwl(0 {vdd*(floor(code/1)%2)} {at} {vdd*(floor(code/1)%2)} {at+50p} {vdd*(floor(next/1)%2)})
rc0 b0 c0 200
vc1 b1 0 pwl(0 {vdd*(floor(code/2)%2)} {at} {vdd*(floor(code/2)%2)} {at+50p} {vdd*(floor(next/2)%2)})
rc1 b1 c1 200
vc2 b2 0 pwl(0 {vdd*(floor(code/4)%2)} {at} {vdd*(floor(code/4)%2)} {at+50p} {vdd*(floor(next/4)%2)})
rc2 b2 c2 200
vc3 b3 0 pwl(0 {vdd*(floor(code/8)%2)} {at} {vdd*(floor(code/8)%2)} {at+50p} {vdd*(floor(next/8)%2)})
rc3 b3 c3 200
vc4 b4 0 pwl(0 {vdd*(floor(code/16)%2)} {at} {vdd*(floor(code/16)%2)} {at+50p} {vdd*(floor(next/16)%2)})
rc4 b4 c4 200
vc5 b5 0 pwl(0 {vdd*(floor(code/32)%2)} {at} {vdd*(floor(code/32)%2)} {at+50p} {vdd*(floor(next/32)%2)})
rc5 b5 c5 200
vc6 b6 0 pwl(0 {vdd*(floor(code/64)%2)} {at} {vdd*(floor(code/64)%2)} {at+50p} {vdd*(floor(next/64)%2)})
rc6 b6 c6 200

xpi ck0 ck90 ck180 ck270 c0 c1 c2 c3 c4 c5 c6 piout vdd vss pi
xbuf piout clk clkb vdd vss clkbuf
cload_clk clk 0 140f
cload_clkb clkb 0 140f

.control
set num_threads=1
tran 5p 9n 0 10p
let k = 0
while k < 8
  let from = k*1n + 0.5n
  meas tran tref when v(ck0)=0.6 rise=1 from=$&from
  meas tran tclk when v(clk)=0.6 rise=1 from=tref
  meas tran tmix when v(xpi.mix)=0.6 fall=1 from=tref
  meas tran tmixr when v(xpi.mix)=0.6 rise=1 from=tref
  meas tran tin when v(piout)=0.6 rise=1 from=tref
  let d = (tclk-tref)*1e12
  let m = (tmix-tref)*1e12
  let mr = (tmixr-tref)*1e12
  let i = (tin-tref)*1e12
  echo "edge$&k = $&d mix $&m $&mr piout $&i"
  let k = k + 1
end
meas tran ts0 when v(xpi.steer0)=0.6 cross=1
meas tran ts4 when v(xpi.steer4)=0.6 cross=1
meas tran tc4 when v(c4)=0.6 cross=1
echo "steer $&ts0 $&ts4 $&tc4"
.endc

.end
