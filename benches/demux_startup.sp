Divider start-up from forced states

* Supply and clocks
vbench vdd 0 {vdd}
vclock_src clock_src 0 pulse({vdd} 0 0.5n 40p 40p 0.46n 1n)
vclockb_src clockb_src 0 pulse(0 {vdd} 0.5n 40p 40p 0.46n 1n)
xclock_n clk clock_src 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xclock_p clk clock_src vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
xclockb_n clkb clockb_src 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
xclockb_p clkb clockb_src vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1
cclk_load clk 0 120f  $ slicers, demultiplexers and wire, estimate
cclkb_load clkb 0 120f  $ slicers, demultiplexers and wire, estimate

* Divider with the demultiplexer pins as capacitors
xdiv clk clkb clk500 clk250 vdd 0 divider
chalf_load clk500 0 25f  $ four demux pins of 1.2 fF and 20 fF of wire, estimate
cquarter_load clk250 0 28f  $ four demux pins of 0.8 fF, the logic clock input and wire, estimate

* Forced state of the four latches, a fraction of vdd each
.param level_half_master=0 level_half_slave=0 level_quarter_master=0 level_quarter_slave=0
.ic v(xdiv.half_m)={level_half_master*vdd} v(xdiv.half_s)={level_half_slave*vdd}
.ic v(xdiv.quarter_m)={level_quarter_master*vdd} v(xdiv.quarter_s)={level_quarter_slave*vdd}

.control
set num_threads=1
let failures = 0
let states = 0

* Try every latch state, then all four at mid-rail
let code = 0
while code < 17
  if code < 16
    let level_a = floor(code/8) % 2
    let level_b = floor(code/4) % 2
    let level_c = floor(code/2) % 2
    let level_d = code % 2
  else
    let level_a = 0.5
    let level_b = 0.5
    let level_c = 0.5
    let level_d = 0.5
  end
  alterparam level_half_master = $&level_a
  alterparam level_half_slave = $&level_b
  alterparam level_quarter_master = $&level_c
  alterparam level_quarter_slave = $&level_d
  reset
  tran 10p 12n
  meas tran supply find v(vdd) at=1n
  let half_supply = supply/2

  * Check both periods after 4 ns
  meas tran half_first when v(clk500)=$&half_supply rise=1 td=4n
  meas tran half_second when v(clk500)=$&half_supply rise=2 td=4n
  meas tran quarter_first when v(clk250)=$&half_supply rise=1 td=4n
  meas tran quarter_second when v(clk250)=$&half_supply rise=2 td=4n
  let half_period = (half_second - half_first)/1p
  let quarter_period = (quarter_second - quarter_first)/1p
  if abs(half_period - 2000) > 20
    let failures = failures + 1
  else
    if abs(quarter_period - 4000) > 20
      let failures = failures + 1
    end
  end
  echo "state $&code: clk500 period $&half_period ps, clk250 period $&quarter_period ps"
  let states = states + 1
  let code = code + 1
end

echo "startup_states = $&states"
echo "startup_failures = $&failures"
.endc

.end
