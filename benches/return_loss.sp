Differential return loss at the pads

* Supply, cal switch held open
vsup vdd 0 {vdd}
vcal cal 0 0

* Differential source, 50 ohm a side
* The 1 F blocking capacitors keep the source off the centre tap, so the pads sit at the term's own bias.
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac 0.5 180
rsrcp srcp blockp 50
rsrcn srcn blockn 50
cblockp blockp rxp 1
cblockn blockn rxn 1

* Receiver input
xpadp rxp vdd 0 pad_esd
xpadn rxn vdd 0 pad_esd
xterm rxp rxn vdd 0 term
xcal rxp rxn cal vdd 0 cal_switch

* Bias cell fed with the bench reference current
iref vdd iref 50u
xbias iref nb1 nb2 dref0 dref1 dref2 dref3 vdd 0 bias

* CTLE
xctle1 rxp rxn out1p out1n nb1 vdd 0 ctle_stage
xctle2 out1p out1n out2p out2n nb2 vdd 0 ctle_stage

* Four slicers in reset load the second stage
vlo lo 0 0
xsd0 out2p out2n lo lo lo lo lo lo lo lo lo dref0 qd0 vdd 0 slicer
xse0 out2p out2n lo lo lo lo lo lo lo lo lo dref1 qe0 vdd 0 slicer
xsd1 out2p out2n lo lo lo lo lo lo lo lo lo dref2 qd1 vdd 0 slicer
xse1 out2p out2n lo lo lo lo lo lo lo lo lo dref3 qe1 vdd 0 slicer

.control
set num_threads=1

* Sweep the judged band, ending exactly at 1 GHz
ac dec 50 10meg 1g
let gamma = 2*(v(rxp)-v(rxn)) - 1
let rl = -db(gamma)
let rl_min_db = vecmin(rl)
let fstop = vecmax(real(frequency))
echo "rl_min_db = $&rl_min_db"
echo "rl_fstop_hz = $&fstop"

* Sweep beyond the band for information
ac lin 3 1g 3g
let gamma = 2*(v(rxp)-v(rxn)) - 1
let rl = -db(gamma)
let rl_2ghz_db = rl[1]
let rl_3ghz_db = rl[2]
echo "rl_2ghz_db = $&rl_2ghz_db"
echo "rl_3ghz_db = $&rl_3ghz_db"
.endc
.end
