Pad common mode after power-up

* Supply ramp from zero, cal switch held open
vsup vdd 0 pwl(0 0 10u {vdd})
vcal cal 0 0

* Far-end driver, idle, with empty board coupling capacitors
* The channel is left out because its few ohms of series resistance are negligible against the tap's 6 kohm source.
vdrvp drvp 0 0
vdrvn drvn 0 0
rdrvp drvp coupp 50
rdrvn drvn coupn 50
ccoupp coupp rxp 100n
ccoupn coupn rxn 100n

* Receiver input
xpadp rxp vdd 0 pad_esd
xpadn rxn vdd 0 pad_esd
xterm rxp rxn vdd 0 term
xcal rxp rxn cal vdd 0 cal_switch

* Tail reference, 50 uA into the diode the CTLE expects
ibias vdd nbias 50u
xbias nbias nbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* CTLE, with the slicer inputs as an estimated load on the second stage
xctle1 rxp rxn out1p out1n nbias vdd 0 ctle_stage
xctle2 out1p out1n out2p out2n nbias vdd 0 ctle_stage
cslicep out2p 0 60f  $ slicer inputs and wiring, estimate
cslicen out2n 0 60f  $ slicer inputs and wiring, estimate

.control
set num_threads=1

* Run long enough for the tap's RC to finish
tran 5u 12m

* Take the final value from the end of the run
* The run lasts about ten time constants, so the last point is within 0.1 mV of the settled value.
let vcm = (v(rxp)+v(rxn))/2
let cm_final_v = vcm[length(vcm)-1]
let error = abs(vcm - cm_final_v)

* Find the last crossings of 100 mV and 10 mV of error
meas tran t_error_100mv when error=0.1 fall=last
meas tran t_error_10mv when error=0.01 fall=last
let cm_settle_ms = t_error_10mv*1e3
let cm_tau_ms = (t_error_10mv - t_error_100mv)/ln(10)*1e3
echo "cm_final_v = $&cm_final_v"
echo "cm_settle_ms = $&cm_settle_ms"
echo "cm_tau_ms = $&cm_tau_ms"
.endc
.end
