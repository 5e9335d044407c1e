slicer dac test fixture: behavioural slicer of known thresholds for the threshold benches

* This deck is a test fixture, not a circuit. It has the nets and sources that the threshold
* benches' control sections drive and read, and a behavioural slicer whose threshold follows one
* law of the code (law 0 linear, 1 superlinear, 2 one negative step at 63 to 64, 3 reversed
* sign, 4 bit 0 reversed). While the clock is high its latch outputs outp and outn part as a regenerating latch's
* would, passing half the supply apart 30 ps*ln(0.785 V/d) after the rising clock for a distance
* d of the input from the threshold (shape 0) or of a copy of it that wanders about it by 30 %
* with a period of 2 mV (shape 1), plus a fixed delay (late) that stands for a slow latch. With
* sag above 0 the distance that sets the escape is d/(1 + sag*d/1 mV), so the law fitted through
* readings a few millivolts below puts its zero below the decisions, further the further they lie.
* The escape also comes lean*|code|/127 later, so a law read at one code misplaces another, and
* rise later on the side of a 1, so a decision of 1 near the threshold can part only after the
* clock falls while q still takes it. They part along a straight ramp, so a reading interpolated
* between time points is exact. With event=0 they never part. Output 0 is the decision, 1 holds q
* low and 2 toggles q every cycle whatever the input. The code reaches the law through a time
* constant (lag), and the threshold moves by memory, up after a 1 and down after a 0. The drain
* difference dn - dp falls by 300 uV a code (drains=0) or by 0.12 times the law's threshold
* (drains=1).
.param vdd=1.2 offset=32m law=0 output=0 lag=1p memory=0 shape=0 event=1 late=0 drains=0 sag=0 lean=0 rise=0

vsup vdd 0 {vdd}
voffset bench_offset_uv 0 {1e6*offset}
vcycles cycle_budget 0 dc 130

* sources the control section alters
vlevel level_uv 0 dc 0
vsgn sgn_bit 0 dc 0
vm0 m0_bit 0 dc 0
vm1 m1_bit 0 dc 0
vm2 m2_bit 0 dc 0
vm3 m3_bit 0 dc 0
vm4 m4_bit 0 dc 0
vm5 m5_bit 0 dc 0
vm6 m6_bit 0 dc 0
bsgn sgn 0 v = {vdd}*v(sgn_bit)
bm0 m0 0 v = {vdd}*v(m0_bit)
bm1 m1 0 v = {vdd}*v(m1_bit)
bm2 m2 0 v = {vdd}*v(m2_bit)
bm3 m3 0 v = {vdd}*v(m3_bit)
bm4 m4 0 v = {vdd}*v(m4_bit)
bm5 m5 0 v = {vdd}*v(m5_bit)
bm6 m6 0 v = {vdd}*v(m6_bit)

* input, as the bench puts it on the slicer
rlevel level_uv input_level 1k
clevel input_level 0 20f
binput inp 0 v = 0.95 + 0.5*(1e-6*v(input_level) + {offset})
binputn inn 0 v = 0.95 - 0.5*(1e-6*v(input_level) + {offset})

* clock as in the bench, rising edges just before whole nanoseconds
vck ckin 0 pulse({vdd} 0 0.95n 40p 40p 460p 1n)
bck ck 0 v = {vdd} - v(ckin)

xdut inp inn ck sgn m0 m1 m2 m3 m4 m5 m6 dref0 q vdd 0 slicer
vdref dref0 0 0

.subckt slicer inp inn clk sgn m0 m1 m2 m3 m4 m5 m6 dref q vdd vss

* signed code and the threshold law, in volts
bcode signed_code vss v = (1 - 2*(v(sgn) > {vdd/2}))*((v(m0) > {vdd/2}) + 2*(v(m1) > {vdd/2})
+ + 4*(v(m2) > {vdd/2}) + 8*(v(m3) > {vdd/2}) + 16*(v(m4) > {vdd/2}) + 32*(v(m5) > {vdd/2})
+ + 64*(v(m6) > {vdd/2}))
rlag signed_code settled_code 1k
clag settled_code vss {lag/1k}
bbit0 signed_bit0 vss v = (1 - 2*(v(sgn) > {vdd/2}))*(v(m0) > {vdd/2})
rlag0 signed_bit0 settled_bit0 1k
clag0 settled_bit0 vss {lag/1k}
blaw law_threshold vss v = {memory}*(2*v(previous) - 1) + ({law} == 0 ? 2.5m*v(settled_code) - 0.3m :
+ {law} == 1 ? 2m*v(settled_code) + 0.8e-7*v(settled_code)*v(settled_code)*v(settled_code) :
+ {law} == 2 ? 2.5m*v(settled_code) - (v(settled_code) > 63.5 ? 6m : 0) :
+ {law} == 3 ? -2.5m*v(settled_code) - 0.3m : 2.5m*(v(settled_code) - 2*v(settled_bit0)) - 0.3m)

* drains in reset
bdp dp vss v = 0.9
bdn dn vss v = 0.9 - ({drains} == 0 ? 300e-6*v(settled_code) : 0.12*v(law_threshold))

* Time the evaluation from the clock's rising crossing at 0.97 ns, and part the latch outputs at
* the escape time.
btimer timer vss v = 1e9*(time - 0.97e-9 - 1e-9*floor((time - 0.97e-9)/1e-9))
bdistance distance vss v = v(inp) - v(inn) - v(law_threshold)
bbent bent vss v = v(distance)*(1 + {shape}*0.3*sin(3.1416e3*v(distance)))/(1 + {sag}*abs(v(distance))/1m)
besc escape_at vss v = {late} + {lean}*abs(v(settled_code))/127 + {rise}*(v(bent) > 0 ? 1 : 0)
+ + 30e-12*ln(0.7847/max(abs(v(bent)), 1e-9))
bsplit split vss v = {event}*(v(clk) > {vdd/2} ? 1 : 0)*(v(bent) > 0 ? 1 : -1)*min({vdd}, max(0, {vdd/2} + (v(timer)*1e-9 - v(escape_at))*{vdd/2}/100e-12))
bhigh high vss v = (v(clk) > {vdd/2} ? {vdd/2} : 0)
boutp outp vss v = v(high) + 0.5*v(split)
boutn outn vss v = v(high) - 0.5*v(split)

* Decide while the clock is high and hold while it is low.
bcompare above_law vss v = 0.5 + 0.5*tanh(v(distance)/1e-7)
shold above_law held clk vss tracking
.model tracking sw vt={vdd/2} vh=0.1 ron=10 roff=1e12
chold held vss 10f
bheld held_copy vss v = v(held)
bclockb clockb vss v = {vdd} - v(clk)
sprevious held_copy previous clockb vss tracking
cprevious previous vss 10f
vtoggle toggle vss pulse(0 1 0.2n 10p 10p 0.99n 2n)
bq q vss v = {output} == 0 ? {vdd}*v(held) : {output} == 1 ? 0 : {vdd}*v(toggle)
.ends slicer
