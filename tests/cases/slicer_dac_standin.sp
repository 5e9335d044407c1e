slicer dac test fixture: behavioural comparator of known thresholds for the tracker

* This deck is a test fixture, not a circuit. It has the nets and sources that the slicer_dac
* bench's control section drives and reads, and a clocked comparator whose threshold follows
* one law of the code (law 0 linear, 1 superlinear, 2 one negative step at 63 to 64). Output
* 0 is the decision, 1 holds q low and 2 toggles q every cycle whatever the input. The code
* reaches the law through a time constant (lag), and the threshold moves by memory, up after a 1
* and down after a 0, as the slicer's does.
.param vdd=1.2 short=1 offset=32m law=0 output=0 lag=1p memory=0

vsup vdd 0 {vdd}
vform bench_form 0 {short}
voffset bench_offset_uv 0 {1e6*offset}

* sources the tracker alters
vlevel tracker_uv 0 dc 0
vsgn sgn_bit 0 dc 0
vm0 m0_bit 0 dc 0
vm1 m1_bit 0 dc 0
vm2 m2_bit 0 dc 0
vm3 m3_bit 0 dc 0
vm4 m4_bit 0 dc 0
vm5 m5_bit 0 dc 0
vm6 m6_bit 0 dc 0

* clock as in the bench, rising edges just before whole nanoseconds
vck ckin 0 pulse(0 {vdd} 0.45n 40p 40p 460p 1n)
bck ck 0 v = {vdd} - v(ckin)
bckb ckb 0 v = v(ckin)

* signed code and the threshold law, in volts
bcode signed_code 0 v = (1 - 2*v(sgn_bit))*(v(m0_bit) + 2*v(m1_bit) + 4*v(m2_bit) + 8*v(m3_bit)
+ + 16*v(m4_bit) + 32*v(m5_bit) + 64*v(m6_bit))
rlag signed_code settled_code 1k
clag settled_code 0 {lag/1k}
blaw law_threshold 0 v = {memory}*(2*v(previous) - 1) + ({law} == 0 ? 2.5m*v(settled_code) - 0.3m :
+ {law} == 1 ? 2m*v(settled_code) + 1.137e-7*v(settled_code)*v(settled_code)*v(settled_code) :
+ 2.5m*v(settled_code) - (v(settled_code) > 63.5 ? 6m : 0))

* Compare the input with the threshold, track while the clock is high and hold while it is low.
bcompare above_law 0 v = 0.5 + 0.5*tanh((1e-6*v(tracker_uv) + {offset} - v(law_threshold))/1e-7)
shold above_law held ck 0 track
.model track sw vt=0.6 vh=0.1 ron=10 roff=1e12
chold held 0 10f
bheld held_copy 0 v = v(held)
sprevious held_copy previous ckb 0 track
cprevious previous 0 10f
vtoggle toggle 0 pulse(0 1 0.2n 10p 10p 0.99n 2n)
bq q 0 v = {output} == 0 ? {vdd}*v(held) : {output} == 1 ? 0 : {vdd}*v(toggle)
