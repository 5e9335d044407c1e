* DEVIS receiver lane

* Front end: pads, termination, calibration switch, bias and CTLE
.subckt rx_frontend rxp rxn cal iref ctlep ctlen dref0 dref1 dref2 dref3 vdd vss
xpadp rxp vdd vss pad_esd
xpadn rxn vdd vss pad_esd
xterm rxp rxn vdd vss term
xcal rxp rxn cal vdd vss cal_switch
xbias iref nb1 nb2 dref0 dref1 dref2 dref3 vdd vss bias
xctle1 rxp rxn midp midn nb1 vdd vss ctle_stage
xctle2 midp midn ctlep ctlen nb2 vdd vss ctle_stage
.ends rx_frontend

* Clock path: interpolator, buffer and divider
.subckt rx_clocks ck0 ck90 ck180 ck270 c0 c1 c2 c3 c4 c5 c6 clk clkb clk500 clk250 vdd vss
xpi ck0 ck90 ck180 ck270 c0 c1 c2 c3 c4 c5 c6 clk250 piout vdd vss pi
xclkbuf piout clk clkb vdd vss clkbuf
xdiv clk clkb clk500 clk250 vdd vss divider
.ends rx_clocks

* Whole lane: data and error slicers on both half-rate phases, each with its demultiplexer
.subckt rx_lane rxp rxn ck0 ck90 ck180 ck270 iref cal
+ c0 c1 c2 c3 c4 c5 c6
+ d0s d0m0 d0m1 d0m2 d0m3 d0m4 d0m5 d0m6
+ e0s e0m0 e0m1 e0m2 e0m3 e0m4 e0m5 e0m6
+ d1s d1m0 d1m1 d1m2 d1m3 d1m4 d1m5 d1m6
+ e1s e1m0 e1m1 e1m2 e1m3 e1m4 e1m5 e1m6
+ d0q0 d0q1 d0q2 d0q3 e0q0 e0q1 e0q2 e0q3
+ d1q0 d1q1 d1q2 d1q3 e1q0 e1q1 e1q2 e1q3
+ clk250 vdd vss
xfe rxp rxn cal iref ctlep ctlen dref0 dref1 dref2 dref3 vdd vss rx_frontend
xclocks ck0 ck90 ck180 ck270 c0 c1 c2 c3 c4 c5 c6 clk clkb clk500 clk250 vdd vss rx_clocks

* Even phase on clk, odd phase on clkb
xsd0 ctlep ctlen clk d0s d0m0 d0m1 d0m2 d0m3 d0m4 d0m5 d0m6 dref0 d0 vdd vss slicer
xse0 ctlep ctlen clk e0s e0m0 e0m1 e0m2 e0m3 e0m4 e0m5 e0m6 dref1 e0 vdd vss slicer
xsd1 ctlep ctlen clkb d1s d1m0 d1m1 d1m2 d1m3 d1m4 d1m5 d1m6 dref2 d1 vdd vss slicer
xse1 ctlep ctlen clkb e1s e1m0 e1m1 e1m2 e1m3 e1m4 e1m5 e1m6 dref3 e1 vdd vss slicer

* Demultiplexers, one a slicer
xdd0 d0 clk clk500 clk250 d0q0 d0q1 d0q2 d0q3 vdd vss demux
xde0 e0 clk clk500 clk250 e0q0 e0q1 e0q2 e0q3 vdd vss demux
xdd1 d1 clkb clk500 clk250 d1q0 d1q1 d1q2 d1q3 vdd vss demux
xde1 e1 clkb clk500 clk250 e1q0 e1q1 e1q2 e1q3 vdd vss demux
.ends rx_lane
