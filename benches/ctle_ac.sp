CTLE AC response, one stage and two in cascade

* supplies, one for each stage to read its current
vsupply vdd 0 {vdd}
vstage1 vdd1 0 {vdd}
vstage2 vdd2 0 {vdd}

* bias cell fed by the bench's reference current
iref vdd iref 50u
xbias iref nb1 nb2 dref0 dref1 dref2 dref3 vdd 0 bias

* driver, 50 ohm a side behind the board coupling capacitors
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac -0.5
rdrivep drivep couplep 50
rdriven driven couplen 50
ccouplep couplep padp 100n
ccouplen couplen padn 100n

* termination, with ammeters into the first stage
xterm padp padn vdd 0 term
vsensep padp in1p 0
vsensen padn in1n 0

* stages
x1 in1p in1n out1p out1n nb1 vdd1 0 ctle_stage
x2 out1p out1n out2p out2n nb2 vdd2 0 ctle_stage

* four slicers, two evaluating and two in reset, DAC at code 0
vclockhigh clockhigh 0 {vdd}
xslicer1 out2p out2n clockhigh 0 0 0 0 0 0 0 0 dref0 q1 vdd 0 slicer
xslicer2 out2p out2n clockhigh 0 0 0 0 0 0 0 0 dref1 q2 vdd 0 slicer
xslicer3 out2p out2n 0 0 0 0 0 0 0 0 0 dref2 q3 vdd 0 slicer
xslicer4 out2p out2n 0 0 0 0 0 0 0 0 0 dref3 q4 vdd 0 slicer
cwirep out2p 0 20f $ wire load estimate
cwiren out2n 0 20f $ wire load estimate

* output impedance probes, off in the gain run
iprobe1p 0 out1p dc 0 ac 0
iprobe1n 0 out1n dc 0 ac 0
iprobe2p 0 out2p dc 0 ac 0
iprobe2n 0 out2n dc 0 ac 0

.control
set num_threads=1

* operating point
op
let in_cm = (v(in1p) + v(in1n))/2
let out1_cm = (v(out1p) + v(out1n))/2
let out2_cm = (v(out2p) + v(out2n))/2
let stage1_ma = -i(vstage1)*1e3
let stage2_ma = -i(vstage2)*1e3
let tail1_v = (v(x1.srcp) + v(x1.srcn))/2
let tail2_v = (v(x2.srcp) + v(x2.srcn))/2
echo "input_cm_v = $&in_cm"
echo "stage1_out_cm_v = $&out1_cm"
echo "stage2_out_cm_v = $&out2_cm"
echo "stage1_current_ma = $&stage1_ma"
echo "stage2_current_ma = $&stage2_ma"
echo "stage1_tail_v = $&tail1_v"
echo "stage2_tail_v = $&tail2_v"

* gain run
ac dec 100 1e6 20e9
let vin1 = v(in1p) - v(in1n)
let vout1 = v(out1p) - v(out1n)
let vout2 = v(out2p) - v(out2n)
let stage1 = db(vout1/vin1)
let stage2 = db(vout2/vout1)
let cascade = db(vout2/vin1)

* gm*RL as output over gate-source voltage at 1 MHz, where Cs is open
* It counts the body effect and the pair's output conductance, so it reads about a quarter
* under the gate gm of the model times the load resistor.
let vgs1 = vin1 - v(x1.srcp) + v(x1.srcn)
let vgs2 = vout1 - v(x2.srcp) + v(x2.srcn)
let gmrl1 = mag(vout1[0]/vgs1[0])
let gmrl2 = mag(vout2[0]/vgs2[0])
echo "stage1_gm_rl = $&gmrl1"
echo "stage2_gm_rl = $&gmrl2"

* input capacitance of a side at 1 GHz
let yin = imag(i(vsensep)/v(in1p))
meas ac yin_im find yin at=1e9
let cin_ff = yin_im/(2*pi*1e9)*1e15
echo "stage1_input_cap_ff = $&cin_ff"

* peaking figures
foreach name stage1 stage2 cascade
  let slope = deriv($name)
  let dc = {$name}[0]
  let pk = vecmax($name)
  meas ac {$name}_fpk when slope=0 fall=1
  let peaking = pk - dc
  let fpk_ghz = {$name}_fpk/1e9
  echo "{$name}_dc_gain_db = $&dc"
  echo "{$name}_peak_gain_db = $&pk"
  echo "{$name}_peaking_db = $&peaking"
  echo "{$name}_f_peak_ghz = $&fpk_ghz"
end

* Take the zero as the corner of the source network, where the source voltage per unit of
* drain current falls 3 dB. The gain itself reaches +3 dB well above the zero, because the
* boost pole sits close to it.
let source1 = db((v(x1.srcp) - v(x1.srcn))/vout1)
let source2 = db((v(x2.srcp) - v(x2.srcn))/vout2)
foreach name source1 source2
  let corner = {$name}[0] - 3
  meas ac {$name}_fz when $name=corner fall=1
end
let fz1_mhz = source1_fz/1e6
let fz2_mhz = source2_fz/1e6
echo "stage1_f_zero_mhz = $&fz1_mhz"
echo "stage2_f_zero_mhz = $&fz2_mhz"

* output pole run, differential current into each output
alter @vdrivep[acmag] = 0
alter @vdriven[acmag] = 0
alter @iprobe1p[acmag] = 0.5
alter @iprobe1n[acmag] = -0.5
ac dec 100 1e6 20e9
let z1 = db(v(out1p) - v(out1n))
let z1_pole = z1[0] - 3
meas ac f1_pole when z1=z1_pole fall=1
let pole1_ghz = f1_pole/1e9
echo "stage1_output_pole_ghz = $&pole1_ghz"
alter @iprobe1p[acmag] = 0
alter @iprobe1n[acmag] = 0
alter @iprobe2p[acmag] = 0.5
alter @iprobe2n[acmag] = -0.5
ac dec 100 1e6 20e9
let z2 = db(v(out2p) - v(out2n))
let z2_pole = z2[0] - 3
meas ac f2_pole when z2=z2_pole fall=1
let pole2_ghz = f2_pole/1e9
echo "stage2_output_pole_ghz = $&pole2_ghz"
.endc
.end
