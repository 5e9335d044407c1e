* Complementary slicer clock buffer with duty-cycle correction

.subckt clkbuf in clk clkb vdd vss

* Only the edge that makes the falling clk and the rising clkb is steered, so the rising clk and with
* it every sampling instant of the even bits stays independent of the loop state. The operating
* point leaves clk high, which drives the loop to its strong end, so no pulse is lost at power-up.

* steer the rising input edge
xm1p front in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; fixed edge, sets the rising clk
xm1n front in steer vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1  ; steered edge, sets the falling clk
xm1c steer ctl vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1  ; sets the loop's range, about 150 ps either way
xm1w steer vdd vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=1  ; weak floor keeps a clock with the loop at its weak rail

* restore the edges
xm2n rest1 front vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  ; drives the split
xm2p rest1 front vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1  ; drives the split

* split into true and complement
xm4n true1 rest1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  ; same as the pass gate
xm4p true1 rest1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1  ; same as the pass gate
xm5n comp1 vdd rest1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1  ; delay of one inverter
xm5p comp1 vss rest1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1  ; delay of one inverter

* hold the pair complementary
xm6n comp1 true1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; weak, pulls the edges into line
xm6p comp1 true1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; weak, pulls the edges into line
xm7n true1 comp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; weak, pulls the edges into line
xm7p true1 comp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; weak, pulls the edges into line

* drive the slicer clocks
xm8n true2 true1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1  ; fan-out of about 3
xm8p true2 true1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1  ; fan-out of about 3
xm9n clk true2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1  ; 50 ps edges into two slicers, the divider and the wire
xm9p clk true2 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=1 m=1  ; wide because the slicer tails load the rising edge
xm10n comp2 comp1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1  ; same as the true side
xm10p comp2 comp1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1  ; same as the true side
xm11n clkb comp2 vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1  ; same as the true side
xm11p clkb comp2 vdd vdd sg13_lv_pmos w=36u l=0.13u ng=1 m=1  ; same as the true side

* average both clocks, lowered toward vss for the pmos pair
xrs1 clk sense_clk vss rhigh w=0.5u l=10.3u b=0  ; 28 kohm with its partner and the capacitor, 1.4 ns average
xrs2 sense_clk vss vss rhigh w=0.5u l=10.3u b=0  ; halves the swing, puts the mean near 0.3 V
xcs1 sense_clk vss cap_cmim w=8u l=8u  ; about 100 fF
xrs3 clkb sense_clkb vss rhigh w=0.5u l=10.3u b=0  ; same as the clk side
xrs4 sense_clkb vss vss rhigh w=0.5u l=10.3u b=0  ; same as the clk side
xcs2 sense_clkb vss cap_cmim w=8u l=8u  ; same as the clk side

* bias the error amplifier
xrb bias vss vss rhigh w=0.5u l=6.9u b=0  ; about 19 kohm, 40 uA out of the diode
xmb bias bias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1  ; long for output resistance, matched to the tail
xmt tail bias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1  ; mirrors 40 uA

* compare the two averages
xma mirror sense_clk tail vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1  ; wide for gain at 20 uA
xmc ctl sense_clkb tail vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1  ; wide for gain at 20 uA
xmd mirror mirror vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1  ; long for gain
xme ctl mirror vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1  ; long for gain

* The control node carries the dominant pole of the loop. A smaller capacitor rings, because the
* averaging poles sit only a few times above the loop's unity gain.
xcc ctl vss cap_cmim w=26u l=26u  ; about 1 pF

* wire loads
cwc clk vss 30f $ wire load estimate, clock route to the slicers, divider and demultiplexers
cwb clkb vss 30f $ wire load estimate, clock route to the slicers, divider and demultiplexers

.ends clkbuf
