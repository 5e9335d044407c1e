Divider and four demultiplexers behind the clock buffer and slicers

.include $ROOT/lane/rx_lane.sp

* Supplies
* The divider and demultiplexer supply ramps up from zero so that every latch powers up in an
* arbitrary state.
vbench vdd 0 {vdd}
vcells vdd_cells 0 pwl(0 0 1n {vdd})
vss vss 0 0
iref vdd iref 50u
vcal cal 0 0

* Front end at rest, for the DAC bias and the slicers' common mode
xfe rxp rxn cal iref ctlep ctlen dref0 dref1 dref2 dref3 vdd vss rx_frontend

* Drive the clock buffer with a square wave, as the interpolator would
* The buffer corrects the duty in a loop. The split between the rising edges of clk and clkb
* is printed.
vphase phase_src 0 pulse(0 {vdd} 0.45n 40p 40p 0.46n 1n)
xphase_n phase phase_src vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xphase_p phase phase_src vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xclkbuf phase clk clkb vdd vss clkbuf

* Start the duty loop near its settled point
* The loop settles with ctl between about 0.4 and 0.6 V over the corners and slews only about
* 12 mV/ns at ss and -40 C. From this testbench's operating point, ctl at 0 V, it would still be
* moving at the end of the run. The clkbuf testbench covers the start from a rail.
.ic v(xclkbuf.ctl)=0.5 v(xclkbuf.sense_clk)=0.3 v(xclkbuf.sense_clkb)=0.3

* Divider, with sense sources in its clock pins
vsense_div_clk clk clk_div 0
vsense_div_clkb clkb clkb_div 0
xdiv clk_div clkb_div clk500 clk250 vdd_cells vss divider
chalf_wire clk500 0 10f  $ wire to the four demultiplexers beyond the cell's own, estimate
cquarter_wire clk250 0 15f  $ logic clock input and wire beyond the cell's own, estimate

* Slicer inputs: PRBS4 bits, each stream rotated, at a small and a large amplitude, behind the
* CTLE's 300 ohm
* Each stream's pattern is launched on the rising edge of the other clock, so its bits change half
* a period from the slicer's sampling edge at every corner, as a centred receiver's would. With
* fixed delays they changed 84 to 123 ps after the sampling edge at ss, 1.14 V and -40 C, inside
* the slicer's integration, and 9 bits came out as the next bit. The patterns change between
* 0.1 and 0.14 ns (even) and 0.6 and 0.64 ns (odd) after each whole nanosecond, at least 120 ps
* from the launching edges seen over the corners (clkb at 0.26 to 0.54 ns, clk at 0.76 to 1.02 ns).
* A master tracks the pattern while the launching clock is low and a slave copies it while that
* clock is high; the slave's 2.9 kohm and 10 fF give 40 ps edges from 20 to 80 %, as the lane's driver.
.model launch_switch sw vt={vdd/2} vh=0.05 ron=1k roff=1e12
.model shape_switch sw vt={vdd/2} vh=0.05 ron=2.9k roff=1e12
.subckt bench_launch pattern launch bits vdd
blaunch_low launch_low 0 v = v(vdd) - v(launch)
smaster pattern master launch_low 0 launch_switch
cmaster master 0 10f
bcopy copy 0 v = v(master)
sslave copy bits launch 0 shape_switch
cslave bits 0 10f
.ends bench_launch
vpattern_even2 pattern_even2 0 pwl(0 0  1n 0  1.04n 0  2n 0  2.04n 0  3n 0  3.04n 1  4n 1  4.04n 0  5n 0  5.04n 0  6n 0  6.04n 1  7n 1  7.04n 1  8n 1  8.04n 0  9n 0  9.04n 1  10n 1  10.04n 0  11n 0  11.04n 1  12n 1  12.04n 1  13n 1  13.04n 1  14n 1  14.04n 1  15n 1) r=0 td=0.1n
xlaunch_even2 pattern_even2 clkb bits_even2 vdd bench_launch
vpattern_even300 pattern_even300 0 pwl(0 0  1n 0  1.04n 0  2n 0  2.04n 1  3n 1  3.04n 1  4n 1  4.04n 0  5n 0  5.04n 1  6n 1  6.04n 0  7n 0  7.04n 1  8n 1  8.04n 1  9n 1  9.04n 1  10n 1  10.04n 1  11n 1  11.04n 0  12n 0  12.04n 0  13n 0  13.04n 0  14n 0  14.04n 1  15n 1) r=0 td=0.1n
xlaunch_even300 pattern_even300 clkb bits_even300 vdd bench_launch
vpattern_odd2 pattern_odd2 0 pwl(0 0  1n 0  1.04n 1  2n 1  2.04n 0  3n 0  3.04n 1  4n 1  4.04n 1  5n 1  5.04n 1  6n 1  6.04n 1  7n 1  7.04n 0  8n 0  8.04n 0  9n 0  9.04n 0  10n 0  10.04n 1  11n 1  11.04n 0  12n 0  12.04n 0  13n 0  13.04n 1  14n 1  14.04n 1  15n 1) r=0 td=0.6n
xlaunch_odd2 pattern_odd2 clk bits_odd2 vdd bench_launch
vpattern_odd300 pattern_odd300 0 pwl(0 1  1n 1  1.04n 1  2n 1  2.04n 1  3n 1  3.04n 0  4n 0  4.04n 0  5n 0  5.04n 0  6n 0  6.04n 1  7n 1  7.04n 0  8n 0  8.04n 0  9n 0  9.04n 1  10n 1  10.04n 1  11n 1  11.04n 0  12n 0  12.04n 1  13n 1  13.04n 0  14n 0  14.04n 1  15n 1) r=0 td=0.6n
xlaunch_odd300 pattern_odd300 clk bits_odd300 vdd bench_launch

* even2: slicer on clk, 2m peak to peak, then its demultiplexer
bpos_even2 sp_even2 0 v = (v(ctlep) + v(ctlen))/2 + 2m*(v(bits_even2) - 0.5)/2
bneg_even2 sn_even2 0 v = (v(ctlep) + v(ctlen))/2 - 2m*(v(bits_even2) - 0.5)/2
rp_even2 sp_even2 inp_even2 300
rn_even2 sn_even2 inn_even2 300
xs_even2 inp_even2 inn_even2 clk vss vss vss vss vss vss vss vss dref0 d_even2 vdd vss slicer
vsense_even2_d d_even2 d_pin_even2 0
vsense_even2_clk clk clk_pin_even2 0
vsense_even2_half clk500 clk500_pin_even2 0
vsense_even2_quarter clk250 clk250_pin_even2 0
xeven2 d_pin_even2 clk_pin_even2 clk500_pin_even2 clk250_pin_even2 q0_even2 q1_even2 q2_even2 q3_even2 vdd_cells vss demux
cq0_even2 q0_even2 0 5f  $ logic input, estimate; the wire is in the cell
cq1_even2 q1_even2 0 5f  $ logic input, estimate; the wire is in the cell
cq2_even2 q2_even2 0 5f  $ logic input, estimate; the wire is in the cell
cq3_even2 q3_even2 0 5f  $ logic input, estimate; the wire is in the cell

* even300: slicer on clk, 300m peak to peak, then its demultiplexer
bpos_even300 sp_even300 0 v = (v(ctlep) + v(ctlen))/2 + 300m*(v(bits_even300) - 0.5)/2
bneg_even300 sn_even300 0 v = (v(ctlep) + v(ctlen))/2 - 300m*(v(bits_even300) - 0.5)/2
rp_even300 sp_even300 inp_even300 300
rn_even300 sn_even300 inn_even300 300
xs_even300 inp_even300 inn_even300 clk vss vss vss vss vss vss vss vss dref1 d_even300 vdd vss slicer
vsense_even300_d d_even300 d_pin_even300 0
vsense_even300_clk clk clk_pin_even300 0
vsense_even300_half clk500 clk500_pin_even300 0
vsense_even300_quarter clk250 clk250_pin_even300 0
xeven300 d_pin_even300 clk_pin_even300 clk500_pin_even300 clk250_pin_even300 q0_even300 q1_even300 q2_even300 q3_even300 vdd_cells vss demux
cq0_even300 q0_even300 0 5f  $ logic input, estimate; the wire is in the cell
cq1_even300 q1_even300 0 5f  $ logic input, estimate; the wire is in the cell
cq2_even300 q2_even300 0 5f  $ logic input, estimate; the wire is in the cell
cq3_even300 q3_even300 0 5f  $ logic input, estimate; the wire is in the cell

* odd2: slicer on clkb, 2m peak to peak, then its demultiplexer
bpos_odd2 sp_odd2 0 v = (v(ctlep) + v(ctlen))/2 + 2m*(v(bits_odd2) - 0.5)/2
bneg_odd2 sn_odd2 0 v = (v(ctlep) + v(ctlen))/2 - 2m*(v(bits_odd2) - 0.5)/2
rp_odd2 sp_odd2 inp_odd2 300
rn_odd2 sn_odd2 inn_odd2 300
xs_odd2 inp_odd2 inn_odd2 clkb vss vss vss vss vss vss vss vss dref2 d_odd2 vdd vss slicer
vsense_odd2_d d_odd2 d_pin_odd2 0
vsense_odd2_clk clkb clk_pin_odd2 0
vsense_odd2_half clk500 clk500_pin_odd2 0
vsense_odd2_quarter clk250 clk250_pin_odd2 0
xodd2 d_pin_odd2 clk_pin_odd2 clk500_pin_odd2 clk250_pin_odd2 q0_odd2 q1_odd2 q2_odd2 q3_odd2 vdd_cells vss demux
cq0_odd2 q0_odd2 0 5f  $ logic input, estimate; the wire is in the cell
cq1_odd2 q1_odd2 0 5f  $ logic input, estimate; the wire is in the cell
cq2_odd2 q2_odd2 0 5f  $ logic input, estimate; the wire is in the cell
cq3_odd2 q3_odd2 0 5f  $ logic input, estimate; the wire is in the cell

* odd300: slicer on clkb, 300m peak to peak, then its demultiplexer
bpos_odd300 sp_odd300 0 v = (v(ctlep) + v(ctlen))/2 + 300m*(v(bits_odd300) - 0.5)/2
bneg_odd300 sn_odd300 0 v = (v(ctlep) + v(ctlen))/2 - 300m*(v(bits_odd300) - 0.5)/2
rp_odd300 sp_odd300 inp_odd300 300
rn_odd300 sn_odd300 inn_odd300 300
xs_odd300 inp_odd300 inn_odd300 clkb vss vss vss vss vss vss vss vss dref3 d_odd300 vdd vss slicer
vsense_odd300_d d_odd300 d_pin_odd300 0
vsense_odd300_clk clkb clk_pin_odd300 0
vsense_odd300_half clk500 clk500_pin_odd300 0
vsense_odd300_quarter clk250 clk250_pin_odd300 0
xodd300 d_pin_odd300 clk_pin_odd300 clk500_pin_odd300 clk250_pin_odd300 q0_odd300 q1_odd300 q2_odd300 q3_odd300 vdd_cells vss demux
cq0_odd300 q0_odd300 0 5f  $ logic input, estimate; the wire is in the cell
cq1_odd300 q1_odd300 0 5f  $ logic input, estimate; the wire is in the cell
cq2_odd300 q2_odd300 0 5f  $ logic input, estimate; the wire is in the cell
cq3_odd300 q3_odd300 0 5f  $ logic input, estimate; the wire is in the cell

.option method=gear rshunt=1e10

.control
set num_threads=1
tran 20p 44n

* Find the threshold and the first clock edges
meas tran supply find v(vdd) at=5n
let half_supply = supply/2
meas tran clk_first when v(clk)=$&half_supply rise=1
meas tran clkb_first when v(clkb)=$&half_supply rise=1
let first_even2 = clk_first
let first_even300 = clk_first
let first_odd2 = clkb_first
let first_odd300 = clkb_first
let rot_even2 = 0
let rot_even300 = 4
let rot_odd2 = 8
let rot_odd300 = 12
compose pattern values 0 0 0 1 0 0 1 1 0 1 0 1 1 1 1

* Measure the split between the rising edges of clk and clkb
meas tran clk_late when v(clk)=$&half_supply rise=20
meas tran clkb_late when v(clkb)=$&half_supply rise=1 td=$&clk_late
let clock_split = (clkb_late - clk_late)/1p

* Collect the clk250 rising edges after settling
let edges = vector(10)*0
let edge_count = 0
let j = 1
while j le 10
  meas tran edge when v(clk250)=$&half_supply rise=$&j
  if edge gt 12n
    let edges[$&edge_count] = edge
    let edge_count = edge_count + 1
  end
  let j = j + 1
end

* Check the words against the pattern
* The divider starts in an arbitrary phase, so each stream is scored at every latency from
* zero to seven bits and the best one counts. The latency is printed from the slicer edge of
* the newest bit to the clk250 edge that samples it.
* The outputs float while the load clock is low, so each one is also read 1.4 ns after the
* edge, near the end of its float time, and the worst distance from a rail is printed.
let demux_errors = 0
let droop_worst = 0
let words_checked = 0
foreach tag even2 even300 odd2 odd300
  echo "checking words of x{$tag}"
  let first = first_{$tag}
  let rot = rot_{$tag}
  let bits = vector(4*edge_count)*0
  let w = 0
  while w lt edge_count
    let at_edge = edges[w]
    let late_edge = at_edge + 1.4n
    let i = 0
    foreach bit 0 1 2 3
      meas tran level find v(q{$bit}_{$tag}) at=$&at_edge
      let bit_index = 4*w + i
      let bits[$&bit_index] = level gt half_supply
      let droop = abs(level - supply*(level gt half_supply))
      if droop gt droop_worst
        let droop_worst = droop
      end
      meas tran level_late find v(q{$bit}_{$tag}) at=$&late_edge
      let droop = abs(level_late - supply*(level_late gt half_supply))
      if droop gt droop_worst
        let droop_worst = droop
      end
      let i = i + 1
    end
    let w = w + 1
  end
  let best_errors = 1000
  let best_latency = 0
  let latency = 0
  while latency lt 8
    let errors = 0
    let w = 0
    while w lt edge_count
      let newest = floor((edges[w] - first)/1n) - latency
      let i = 0
      while i lt 4
        let index = (newest - 3 + i + rot) % 15
        let expected = pattern[index]
        if bits[4*w+i] ne expected
          let errors = errors + 1
        end
        let i = i + 1
      end
      let w = w + 1
    end
    if errors lt best_errors
      let best_errors = errors
      let best_latency = latency
    end
    let latency = latency + 1
  end
  let newest = floor((edges[0] - first)/1n) - best_latency
  let latency_{$tag} = (edges[0] - first - newest*1n)/1p
  let demux_errors = demux_errors + best_errors
  let errors_{$tag} = best_errors
  let words_checked = words_checked + edge_count
end

* Measure every capture point from its data crossings
* A margin is the time between a data crossing and the capture clock crossing, both at half
* supply, with no setup or hold time of the flop taken off. Each word flop is read on the node
* that the cell loads: tap3, tap2_s, tap1_s and tap0_s.
compose setup_worst values 1 1 1 1 1 1 1
compose hold_worst values 1 1 1 1 1 1 1
foreach tag even2 even300 odd2 odd300
  echo "measuring capture points of x{$tag}"
  set data = ( d_pin_{$tag} x{$tag}.tap0 x{$tag}.tap1 x{$tag}.tap2 clk250 x{$tag}.phase x{$tag}.tap3 x{$tag}.tap2_s x{$tag}.tap1_s x{$tag}.tap0_s q0_{$tag} q1_{$tag} q2_{$tag} q3_{$tag} )
  set capture = ( x{$tag}.sample_b x{$tag}.clock_b x{$tag}.clock_b x{$tag}.clock_b clk500 clk_pin_{$tag} x{$tag}.load x{$tag}.load x{$tag}.load x{$tag}.load clk250 clk250 clk250 clk250 )
  compose period values 1n 1n 1n 1n 2n 1n 4n 4n 4n 4n 4n 4n 4n 4n
  compose group values 0 1 1 1 2 3 4 4 4 4 5 5 5 5
  compose crossings values 12 12 12 12 10 10 12 12 12 12 3 3 3 3
  let point = 0
  while point lt 14
    let slot = point + 1
    let g = group[point]
    * Count the data crossings from 12 ns that leave a capture edge before the run ends, so that
    * a stream with few transitions or a crossing late in the run measures no edge that is not
    * there. At ss, 1.14 V and -40 C the twelfth crossing of tap0 came at 43.9 ns.
    let limit = time[length(time) - 1] - period[point]
    let high = v($data[$&slot]) gt half_supply
    let points = length(high)
    let inside = (time[1,points - 1] gt 12n) * (time[1,points - 1] lt limit)
    let flips = abs(high[1,points - 1] - high[0,points - 2])*inside
    let available = floor(mean(flips)*length(flips) + 0.5)
    let c = 1
    while c le min(crossings[point], available)
      meas tran data_time when v($data[$&slot])=$&half_supply cross=$&c td=12n
      let search_from = data_time - period[point]
      meas tran capture_before when v($capture[$&slot])=$&half_supply rise=1 td=$&search_from
      meas tran capture_after when v($capture[$&slot])=$&half_supply rise=1 td=$&data_time
      let hold = data_time - capture_before
      let setup = capture_after - data_time
      if setup lt setup_worst[g]
        let setup_worst[$&g] = setup
      end
      if hold lt hold_worst[g]
        let hold_worst[$&g] = hold
      end
      let c = c + 1
    end
    let point = point + 1
  end
end

* Measure the toggle loops in the divider
set data = ( xdiv.half_late xdiv.quarter_late )
let slot = 1
while slot le 2
  let c = 1
  while c le 8
    meas tran data_time when v($data[$&slot])=$&half_supply cross=$&c td=12n
    let search_from = data_time - 1n
    meas tran capture_before when v(clk_div)=$&half_supply rise=1 td=$&search_from
    meas tran capture_after when v(clk_div)=$&half_supply rise=1 td=$&data_time
    let hold = data_time - capture_before
    let setup = capture_after - data_time
    if setup lt setup_worst[6]
      let setup_worst[6] = setup
    end
    if hold lt hold_worst[6]
      let hold_worst[6] = hold
    end
    let c = c + 1
  end
  let slot = slot + 1
end

* Measure each slicer's clock-to-q delay
foreach tag even2 even300 odd2 odd300
  meas tran data_time when v(d_pin_{$tag})=$&half_supply cross=1 td=24n
  let search_from = data_time - 1n
  meas tran launch when v(clk_pin_{$tag})=$&half_supply rise=1 td=$&search_from
  let td_{$tag} = (data_time - launch)/1p
end

* Take pin capacitance from the charge of one rising edge
set pins = ( clk_pin_even2 clk_pin_odd2 clk_div clkb_div clk500_pin_even2 clk250_pin_even2 d_pin_even2 )
set senses = ( vsense_even2_clk vsense_odd2_clk vsense_div_clk vsense_div_clkb vsense_even2_half vsense_even2_quarter vsense_even2_d )
let pin_cap = vector(7)
let slot = 1
while slot le 7
  meas tran pin_edge when v($pins[$&slot])=$&half_supply rise=1 td=30n
  let window_start = pin_edge - 150p
  let window_end = pin_edge + 350p
  meas tran pin_charge integ i($senses[$&slot]) from=$&window_start to=$&window_end
  let pin_index = slot - 1
  let pin_cap[$&pin_index] = pin_charge/supply/1f
  let slot = slot + 1
end

* Average the supply power of the divider and the demultiplexers
meas tran cells_current avg i(vcells) from=12n to=44n
let power_uw = -cells_current*supply/1u

* Print the figures
let setup_ps = setup_worst/1p
let hold_ps = hold_worst/1p
let demux_setup = vecmin(setup_ps[0,4])
let demux_hold = vecmin(hold_ps[0,4])
let sample_setup = setup_ps[0]
let sample_hold = hold_ps[0]
let shift_setup = setup_ps[1]
let shift_hold = hold_ps[1]
let retime_setup = setup_ps[2]
let retime_hold = hold_ps[2]
let load_setup = setup_ps[3]
let load_hold = hold_ps[3]
let word_setup = setup_ps[4]
let word_hold = hold_ps[4]
let output_setup = setup_ps[5]
let output_hold = hold_ps[5]
let divider_setup = setup_ps[6]
let divider_hold = hold_ps[6]
let demux_clk_cap = pin_cap[0]
let demux_clkb_cap = pin_cap[1]
let divider_clk_cap = pin_cap[2]
let divider_clkb_cap = pin_cap[3]
let demux_clk500_cap = pin_cap[4]
let demux_clk250_cap = pin_cap[5]
let demux_d_cap = pin_cap[6]
echo "demux_errors = $&demux_errors"
echo "errors_even2 = $&errors_even2"
echo "errors_even300 = $&errors_even300"
echo "errors_odd2 = $&errors_odd2"
echo "errors_odd300 = $&errors_odd300"
echo "words_checked = $&words_checked"
echo "setup_margin_ps = $&demux_setup"
echo "hold_margin_ps = $&demux_hold"
echo "sample_setup_ps = $&sample_setup"
echo "sample_hold_ps = $&sample_hold"
echo "shift_setup_ps = $&shift_setup"
echo "shift_hold_ps = $&shift_hold"
echo "retime_setup_ps = $&retime_setup"
echo "retime_hold_ps = $&retime_hold"
echo "load_setup_ps = $&load_setup"
echo "load_hold_ps = $&load_hold"
echo "word_setup_ps = $&word_setup"
echo "word_hold_ps = $&word_hold"
echo "output_setup_ps = $&output_setup"
echo "output_hold_ps = $&output_hold"
let output_window = output_setup + output_hold
echo "output_window_ps = $&output_window"
echo "clock_split_ps = $&clock_split"
echo "divider_setup_ps = $&divider_setup"
echo "divider_hold_ps = $&divider_hold"
echo "td_even2_ps = $&td_even2"
echo "td_even300_ps = $&td_even300"
echo "td_odd2_ps = $&td_odd2"
echo "td_odd300_ps = $&td_odd300"
echo "latency_even2_ps = $&latency_even2"
echo "latency_even300_ps = $&latency_even300"
echo "latency_odd2_ps = $&latency_odd2"
echo "latency_odd300_ps = $&latency_odd300"
echo "demux_clk_ff = $&demux_clk_cap"
echo "demux_clkb_ff = $&demux_clkb_cap"
echo "divider_clk_ff = $&divider_clk_cap"
echo "divider_clkb_ff = $&divider_clkb_cap"
echo "demux_clk500_ff = $&demux_clk500_cap"
echo "demux_clk250_ff = $&demux_clk250_cap"
echo "demux_d_ff = $&demux_d_cap"
echo "power_uw = $&power_uw"
let output_droop_mv = droop_worst/1m
echo "output_droop_mv = $&output_droop_mv"
.endc

.end
