* Behavioural stand-ins for closing the lane loop

* These subcircuits carry the cells' names and ports so that the lane bench can run before, or
* without, a cell's transistors. They are development aids and never enter the signed-off lane.

.subckt pad_esd pad vdd vss
c1 pad vss 200f
.ends pad_esd

.subckt term inp inn vdd vss
r1 inp tap 50
r2 inn tap 50
vtap tap vss 0.85
.ends term

.subckt cal_switch inp inn cal vdd vss
r1 inp inn 1g
.ends cal_switch

.subckt bias iref nb1 nb2 dbias vdd vss
r1 iref vss 10k
r2 nb1 vss 1meg
r3 nb2 vss 1meg
r4 dbias vss 1meg
.ends bias

* Zero at 250 MHz, boost 2.1, output pole at 2.5 GHz, gain 2.6 at the plateau
.subckt ctle_stage inp inn outp outn nbias vdd vss
.param boost=2.1 fz=250e6 plateau=2.6 fp2=2.5e9
e1 a 0 inp inn 1
r1 a b {(boost-1)*1k}
c1 a b {1/(2*3.14159265*(boost-1)*1k*fz)}
r2 b 0 1k
e2 c 0 b 0 {plateau}
r3 c d 100
c3 d 0 {1/(2*3.14159265*100*fp2)}
e3 outp 0 value={0.95 + v(d)/2}
e4 outn 0 value={0.95 - v(d)/2}
.ends ctle_stage

* Threshold (+ for sgn = 0) of 2.5 mV a code, decided on the rising clock edge
.subckt slicer inp inn clk sgn m0 m1 m2 m3 m4 m5 m6 dbias q vdd vss
bthr thr 0 v=(1-2*u(v(sgn)-0.6))*2.5m*(u(v(m0)-0.6)+2*u(v(m1)-0.6)+4*u(v(m2)-0.6)+8*u(v(m3)-0.6)+16*u(v(m4)-0.6)+32*u(v(m5)-0.6)+64*u(v(m6)-0.6))
bcmp cmp 0 v=u(v(inp)-v(inn)-v(thr))
aadc [cmp clk] [dcmp dclk] adc_stand_in
aff dcmp dclk null null dq dqb dff_stand_in
adac [dq] [q] dac_stand_in
.model adc_stand_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dff_stand_in d_dff(clk_delay=60p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model dac_stand_in dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
.ends slicer

* Mixes two adjacent slowed phases by the code's weight
.subckt pi ck0 ck90 ck180 ck270 c0 c1 c2 c3 c4 c5 c6 out vdd vss
r0 ck0 s0 1k
c0 s0 0 150f
r1 ck90 s90 1k
c1 s90 0 150f
r2 ck180 s180 1k
c2 s180 0 150f
r3 ck270 s270 1k
c3 s270 0 150f
bw w 0 v=(u(v(c0)-0.6)+2*u(v(c1)-0.6)+4*u(v(c2)-0.6)+8*u(v(c3)-0.6)+16*u(v(c4)-0.6))/32
bq0 q0 0 v=(1-u(v(c6)-0.6))*(1-u(v(c5)-0.6))
bq1 q1 0 v=(1-u(v(c6)-0.6))*u(v(c5)-0.6)
bq2 q2 0 v=u(v(c6)-0.6)*(1-u(v(c5)-0.6))
bq3 q3 0 v=u(v(c6)-0.6)*u(v(c5)-0.6)
bmix mix 0 v=(1-v(w))*(v(q0)*v(s0)+v(q1)*v(s90)+v(q2)*v(s180)+v(q3)*v(s270))+v(w)*(v(q0)*v(s90)+v(q1)*v(s180)+v(q2)*v(s270)+v(q3)*v(s0))
bout outr 0 v=0.6*(1+tanh(40*(v(mix)-0.6)))
rout outr out 100
cout out 0 20f
.ends pi

.subckt clkbuf in clk clkb vdd vss
bp p 0 v=0.6*(1+tanh(40*(v(in)-0.6)))
bn n 0 v=0.6*(1-tanh(40*(v(in)-0.6)))
rp p clk 100
cp clk 0 100f
rn n clkb 100
cn clkb 0 100f
.ends clkbuf

.subckt divider clk clkb clk500 clk250 vdd vss
aadc [clk] [dclk] adc_div
aff1 d500b dclk null null d500 d500b dff_div
aff2 d250b d500 null null d250 d250b dff_div
adac [d500 d250] [clk500 clk250] dac_div
.model adc_div adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dff_div d_dff(clk_delay=40p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model dac_div dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
.ends divider

* Shift on the falling edge of the cell's clock, load 250 ps after clk250 rises
.subckt demux d clk clk500 clk250 q0 q1 q2 q3 vdd vss
aadc [d clk clk250] [dd dclk dclk250] adc_dmx
ainv dclk dclkb inv_dmx
adly dclk250 dload dly_dmx
as0 dd dclkb null null s0 s0b dff_dmx
as1 s0 dclkb null null s1 s1b dff_dmx
as2 s1 dclkb null null s2 s2b dff_dmx
as3 s2 dclkb null null s3 s3b dff_dmx
aq0 s3 dload null null o0 o0b dff_dmx
aq1 s2 dload null null o1 o1b dff_dmx
aq2 s1 dload null null o2 o2b dff_dmx
aq3 s0 dload null null o3 o3b dff_dmx
adac [o0 o1 o2 o3] [q0 q1 q2 q3] dac_dmx
.model adc_dmx adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model inv_dmx d_inverter(rise_delay=5p fall_delay=5p)
.model dly_dmx d_buffer(rise_delay=250p fall_delay=250p)
.model dff_dmx d_dff(clk_delay=30p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model dac_dmx dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
.ends demux
