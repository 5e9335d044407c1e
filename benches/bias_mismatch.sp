bias mismatch: spread of the DAC reference currents of one mismatch sample

vsup vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u

* bias cell, each reference into a diode like a slicer's own
* The loads are held at nominal, so the figure is the cell's own spread.
xbias iref nb1 nb2 dref0 dref1 dref2 dref3 vdd vss bias
vsense0 dref0 load0 0
vsense1 dref1 load1 0
vsense2 dref2 load2 0
vsense3 dref3 load3 0
xload0 load0 load0 vss vss sg13_lv_nmos w=1u l=10u ng=1 m=4 mm_ok=0
xload1 load1 load1 vss vss sg13_lv_nmos w=1u l=10u ng=1 m=4 mm_ok=0
xload2 load2 load2 vss vss sg13_lv_nmos w=1u l=10u ng=1 m=4 mm_ok=0
xload3 load3 load3 vss vss sg13_lv_nmos w=1u l=10u ng=1 m=4 mm_ok=0

.control
set num_threads=1

* operating point of the sample
op
let sample = vector(4)
let sample[0] = i(vsense0)
let sample[1] = i(vsense1)
let sample[2] = i(vsense2)
let sample[3] = i(vsense3)

* Find the nominal in the same run by switching off the kit's mismatch in every device and
* resistor. Each model subcircuit draws its mismatch only where its mm_ok is 1.
alterparam sg13_lv_nmos mm_ok = 0
alterparam sg13_lv_pmos mm_ok = 0
alterparam rppd mm_ok = 0
alterparam cap_cmim mm_ok = 0
reset
op
let nominal = i(vsense0)
let spread = 100*abs(op1.sample/nominal - 1)
let dref_spread_pct = vecmax(spread)
let dref_nominal_ua = 1e6*nominal
let bias_power_mw = -1e3*v(vdd)*i(vsup)
print dref_spread_pct dref_nominal_ua bias_power_mw
.endc
.end
