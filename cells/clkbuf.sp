* Complementary slicer clock buffer

.subckt clkbuf in clk clkb vdd vss

* buffer the interpolator output
xm1n front in vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1  ; light load on the interpolator
xm1p front in vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1 m=1  ; light load on the interpolator

* split into true and complement
xm2n true1 front vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  ; same load as the pass gate
xm2p true1 front vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1  ; same load as the pass gate
xm3n comp1 vdd front vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1  ; delay of one inverter
xm3p comp1 vss front vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1  ; delay of one inverter

* hold the pair complementary
xm4n comp1 true1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1  ; weak, pulls the edges into line
xm4p comp1 true1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  ; weak, pulls the edges into line
xm5n true1 comp1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1  ; weak, pulls the edges into line
xm5p true1 comp1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  ; weak, pulls the edges into line

* drive the slicer clocks
xm6n true2 true1 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1  ; fan-out of about 4
xm6p true2 true1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=1 m=1  ; fan-out of about 4
xm7n clk true2 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 m=1  ; 60 ps edges into four slicers and the estimated wire
xm7p clk true2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 m=1  ; wide because the slicer tails load the rising edge
xm8n comp2 comp1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1  ; fan-out of about 4
xm8p comp2 comp1 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=1 m=1  ; fan-out of about 4
xm9n clkb comp2 vss vss sg13_lv_nmos w=9u l=0.13u ng=1 m=1  ; 60 ps edges into four slicers and the estimated wire
xm9p clkb comp2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=1 m=1  ; wide because the slicer tails load the rising edge

* wire loads
cwc clk vss 30f $ wire load estimate, clock route to the slicers, divider and demultiplexers
cwb clkb vss 30f $ wire load estimate, clock route to the slicers, divider and demultiplexers

.ends clkbuf
