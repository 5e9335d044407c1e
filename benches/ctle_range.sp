CTLE stage large-signal transfer

* supplies
vsupply vdd 0 {vdd}

* bias cell fed by the bench's reference current
iref vdd iref 50u
xbias iref nb1 nb2 dref0 dref1 dref2 dref3 vdd 0 bias

* differential input about the termination tap voltage
.param tap={0.85*vdd/1.2}
vdiff diff 0 dc 0 sin(0 0 1e9)
einp drivep 0 value={tap + v(diff)/2}
einn driven 0 value={tap - v(diff)/2}

* 25 ohm a side, the driver in parallel with the termination
rsourcep drivep inp 25
rsourcen driven inn 25

* stage under test, loaded by a second stage
x1 inp inn outp outn nb1 vdd 0 ctle_stage
x2 outp outn out2p out2n nb2 vdd 0 ctle_stage

.control
set num_threads=1

* sweep the input from -600 mV to +600 mV differential
dc vdiff -0.6 0.6 0.002
let vout = v(outp) - v(outn)
let gain = deriv(vout)
meas dc gain0 find gain at=0
let limit = 0.891*gain0
meas dc vin_1db when gain=limit cross=last
meas dc vout_1db find vout at=vin_1db
meas dc vout_max max vout
let vin_mv = vin_1db*1e3
let vout_mv = vout_1db*1e3
let vmax_mv = vout_max*1e3
echo "stage_dc_gain = $&gain0"
echo "input_1db_mv = $&vin_mv"
echo "output_1db_mv = $&vout_mv"
echo "output_max_mv = $&vmax_mv"

* step a 1 GHz sine up to 0.8 V peak to peak and report the compression against the smallest
set small_gain = 0
foreach amp 0.025 0.1 0.15 0.2 0.25 0.3 0.35 0.4
  alter @vdiff[sin] = [ 0 $amp 1e9 ]
  tran 2p 5n
  let vout = v(outp) - v(outn)
  meas tran swing pp vout from=3n to=5n
  let gain = swing/(2*$amp)
  if $small_gain = 0
    set small_gain = "$&gain"
  end
  let loss = -db(gain/$small_gain)
  let vin_mv = 2000*$amp
  let vout_mv = swing*1e3
  echo "hf_compression_db_at_{$&vin_mv}mv = $&loss"
  echo "hf_output_mv_at_{$&vin_mv}mv = $&vout_mv"
end
.endc
.end
