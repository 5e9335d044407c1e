Interpolator code walked through the quadrant edges on the lane's own clock

* supplies, one for each block
vsupply_pi vdd_pi 0 {vdd}
vsupply_buf vdd_buf 0 {vdd}
vsupply_load vdd 0 {vdd}
vground vss 0 0

* quadrature clocks at 1 GHz with 40 ps ramps, 100 ohm source
vck0 src0 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
vck90 src90 0 pulse(0 {vdd} 250p 40p 40p 460p 1n)
vck180 src180 0 pulse(0 {vdd} 500p 40p 40p 460p 1n)
vck270 src270 0 pulse(0 {vdd} 750p 40p 40p 460p 1n)
rck0 src0 ck0 100
rck90 src90 ck90 100
rck180 src180 ck180 100
rck270 src270 ck270 100

* static master-slave flop of the logic, rising edge
.subckt bench_flop d q ck vdd vss
xmcn ckn ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; local clock inverter
xmcp ckn ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; local clock inverter
xmdn ckp ckn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; local clock inverter
xmdp ckp ckn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; local clock inverter
xmin m ckn d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; master open while the clock is low
xmip m ckp d vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1  ; master open while the clock is low
xman mb m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; master inverter
xmap mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; master inverter
xmkn mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ; master keeper
xmkp mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; master keeper
xmfn m ckp mf vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ; keeper closes while the clock is high
xmfp m ckn mf vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  ; keeper closes while the clock is high
xmsn s ckp mb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; slave open while the clock is high
xmsp s ckn mb vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1  ; slave open while the clock is high
xmqn q s vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1  ; drives the route
xmqp q s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  ; drives the route
xmln sf q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ; slave keeper
xmlp sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; slave keeper
xmgn s ckn sf vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1  ; keeper closes while the clock is low
xmgp s ckp sf vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1  ; keeper closes while the clock is low
.ends bench_flop

.subckt bench_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; logic gate
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; logic gate
.ends bench_inv

* y is a xor b, from a and b and their complements
.subckt bench_xor a b y vdd vss
xia a a_n vdd vss bench_inv
xib b b_n vdd vss bench_inv
xmn1 y a n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; logic gate
xmn2 n1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; logic gate
xmn3 y a_n n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; logic gate
xmn4 n2 b_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; logic gate
xmp1 p1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; logic gate
xmp2 y b_n p1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; logic gate
xmp3 p2 a_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; logic gate
xmp4 y b p2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; logic gate
.ends bench_xor

* y is a and b
.subckt bench_and a b y vdd vss
xmn1 yn a n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; logic gate
xmn2 n1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; logic gate
xmp1 yn a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; logic gate
xmp2 yn b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; logic gate
xi yn y vdd vss bench_inv
.ends bench_and

* interpolator, clock buffer and divider as in the lane
xpi ck0 ck90 ck180 ck270 c0 c1 c2 c3 c4 c5 c6 clk250 piout vdd_pi vss pi
xbuf piout clk clkb vdd_buf vss clkbuf

* Start the clock buffer's duty loop near where it settles, about 40 ns from a cold start. Only the
* control node is set, because the operating point does not converge at fast with the averaging
* nodes forced too, and they follow the clocks within a few nanoseconds.
.ic v(xbuf.ctl)=0.47

xdiv clk clkb clk500 clk250 vdd vss divider

* slicers on each clock, inputs at 0.95 V common mode and DAC idle
vcm cm 0 0.95
vdiff inp cm 10m
rinn cm inn 1
xslicer_even0 inp inn clk vss vss vss vss vss vss vss vss vss qeven0 vdd vss slicer
xslicer_even1 inp inn clk vss vss vss vss vss vss vss vss vss qeven1 vdd vss slicer
xslicer_odd0 inp inn clkb vss vss vss vss vss vss vss vss vss qodd0 vdd vss slicer
xslicer_odd1 inp inn clkb vss vss vss vss vss vss vss vss vss qodd1 vdd vss slicer

* demultiplexer clock pins, 8 fF each, four on each divider output
cdemux_clk clk 0 16f
cdemux_clkb clkb 0 16f
cdemux500 clk500 0 32f
cdemux250 clk250 0 32f

* clk125 and the walk toggle, each a divide by two
xclk125 clk125_n clk125 clk250 vdd vss bench_flop
xclk125_inv clk125 clk125_n vdd vss bench_inv
xtoggle toggle_n toggle clk125 vdd vss bench_flop
xtoggle_inv toggle toggle_n vdd vss bench_inv

* The walk sits at one quadrant edge E for three clk125 cycles and toggles between codes E-1 and
* E on every cycle, so each edge is crossed once up and once down after the jump that reaches it.
* Codes E-1 are 31, 63, 95 and 127, so bits c0 to c4 are always the inverse of the toggle. The
* edge is picked by two bits, each held in a clk125 flop.
vregion5 region5_src 0 pwl(0 0 20n 0 20.1n {vdd} 44n {vdd} 44.1n 0 68n 0 68.1n {vdd})
vregion6 region6_src 0 pwl(0 0 44n 0 44.1n {vdd})
xregion5 region5_src region5 clk125 vdd vss bench_flop
xregion6 region6_src region6 clk125 vdd vss bench_flop

* next code: c5 is region5 xor toggle, c6 is region6 xor (toggle and region5)
xnext5 region5 toggle next5 vdd vss bench_xor
xcarry6 toggle region5 carry6 vdd vss bench_and
xnext6 region6 carry6 next6 vdd vss bench_xor

* output registers on clk250, as the logic drives pi_code
xlaunch0 toggle_n drive0 clk250 vdd vss bench_flop
xlaunch1 toggle_n drive1 clk250 vdd vss bench_flop
xlaunch2 toggle_n drive2 clk250 vdd vss bench_flop
xlaunch3 toggle_n drive3 clk250 vdd vss bench_flop
xlaunch4 toggle_n drive4 clk250 vdd vss bench_flop
xlaunch5 next5 drive5 clk250 vdd vss bench_flop
xlaunch6 next6 drive6 clk250 vdd vss bench_flop

* Unequal routes skew the code bits by up to about 250 ps, in no bit order. The shortest keeps
* about 150 ps of hold at the interpolator's register, which the flow must keep too.
rroute0 drive0 c0 5.5k
rroute1 drive1 c1 3.5k
rroute2 drive2 c2 6.5k
rroute3 drive3 c3 2.5k
rroute4 drive4 c4 4.5k
rroute5 drive5 c5 1.5k
rroute6 drive6 c6 7.5k
croute0 c0 0 50f
croute1 c1 0 50f
croute2 c2 0 50f
croute3 c3 0 50f
croute4 c4 0 50f
croute5 c5 0 50f
croute6 c6 0 50f

.control
set num_threads=1
* The divider's clocked inverters float at DC, so every node gets a shunt. With 1 Gohm the
* operating point did not converge at ss, 1.14 V and 125 C with bcs passives (gmin and source
* stepping both failed); 100 Mohm draws at most 13 nA, against microamperes in every biased branch.
option trtol=20 rshunt=1e8
tran 10p 106n 0 25p

* Write the clocks and the code steps, which benches/clock_path.py counts after the run.
set wr_singlescale
set wr_vecnames
wrdata pi_crossing.txt v(clk) v(clkb) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(clk250) v(vdd)

* report
meas tran current_pi avg i(vsupply_pi) from=12n to=102n
let pi_crossing_power_mw = -current_pi*v(vdd)[0]*1e3
echo "pi_crossing_power_mw = $&pi_crossing_power_mw"
.endc

.end
