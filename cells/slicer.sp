* StrongARM slicer with threshold DAC

.subckt slicer inp inn clk sgn m0 m1 m2 m3 m4 m5 m6 dbias q vdd vss
* Threshold is +magnitude*step with sgn = 0 and -magnitude*step with sgn = 1 (m6 is the MSB).
* dbias reference: the bias cell must force 24 uA into a diode-connected sg13_lv_nmos
* w=1u l=1u m=8 with its source at vss. A DAC unit then carries 3 uA while clk is high.
* This first cut is a plain mirror of that reference, not a replica of the input pair.

* clocked tail and input pair
xtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 $ short integration for a fast decision
xinp dp inp tail vss sg13_lv_nmos w=6u l=0.2u ng=3 m=1 $ 1.2 um2 a side keeps the pair near 5 mV sigma
xinn dn inn tail vss sg13_lv_nmos w=6u l=0.2u ng=3 m=1 $ matched to xinp

* cross-coupled latch
xlatn outn outp dp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ regeneration against the load on outn
xlatp outp outn dn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ matched to xlatn
xlpn outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ restores the losing output
xlpp outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ matched to xlpn

* precharge
xrst1 outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ resets outn within the 500 ps low phase
xrst2 outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ matched to xrst1
xrst3 dp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ also precharges the switch nodes of the DAC legs
xrst4 dn clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ matched to xrst3

* Buffer outp and outn before the set-reset latch. A NAND input loads its node by the state of
* the latch, which gave 10 mV of hysteresis.
xbsn setn outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ small load on outn
xbsp setn outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ small load on outn
xbrn rstn outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ matched to xbsn
xbrp rstn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ matched to xbsp

* NOR set-reset latch
xla1 qb setn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ sets the latch
xla2 qb qh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ feedback, weak
xla3 qb qh la1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ series pair
xla4 la1 setn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ series pair
xlb1 qh rstn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ resets the latch
xlb2 qh qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ feedback, weak
xlb3 qh qb lb1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ series pair
xlb4 lb1 rstn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ series pair

* output buffer and its dummy
xqn q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ one demux input and 10 fF of wire
xqp q qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ balanced edges
xdn qdummy qh vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ loads qh like qb
xdp qdummy qh vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ loads qh like qb

* sign buffers
* Drive sgn and every bit through local buffers sized to their legs. The gates of the leg
* switches bounce with dp and dn during evaluation, and an outside driver of fixed strength made
* the MSB leg weaker than the six legs below it.
xsgn1 sgnb sgn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ first stage
xsgp1 sgnb sgn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ first stage
xsgn2 sgnx sgnb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ 127 switch gates
xsgp2 sgnx sgnb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 $ 127 switch gates
xsgn3 sgnbx sgnx vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ 127 switch gates
xsgp3 sgnbx sgnx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 $ 127 switch gates

* DAC legs
* Every bit is built from identical units (m = 2^k), switches included, so each leg turns on
* with the same dynamics and the low bits stay binary. At the clock edge the leg's node at vss
* meets the precharged switch nodes, so part of each step comes from that charge, in proportion
* to the units. The bit pair sits next to dp and dn, so a leg whose bit is low leaves the same
* off drain on both sides whatever sgn is, and codes +0 and -0 are identical. Current into dn
* raises the threshold, into dp lowers it.
* bit 0
xbfn0 mb0 m0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ first stage
xbfp0 mb0 m0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ first stage
xdrn0 mx0 mb0 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1 $ 2 switch gates
xdrp0 mx0 mb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 $ 2 switch gates
xsrc0 src0 dbias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 $ 3 uA a unit, long for matching
xclk0 tap0 clk src0 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 $ current only while clk is high
xsip0 lowp0 sgnx tap0 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 $ toward dp for a negative threshold
xsin0 lown0 sgnbx tap0 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 $ toward dn for a positive threshold
xbip0 dp mx0 lowp0 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 $ leg off when the bit is low
xbin0 dn mx0 lown0 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 $ leg off when the bit is low

* bit 1
xbfn1 mb1 m1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ first stage
xbfp1 mb1 m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ first stage
xdrn1 mx1 mb1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1 $ 4 switch gates
xdrp1 mx1 mb1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 $ 4 switch gates
xsrc1 src1 dbias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=2 $ 3 uA a unit, long for matching
xclk1 tap1 clk src1 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=2 $ current only while clk is high
xsip1 lowp1 sgnx tap1 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=2 $ toward dp for a negative threshold
xsin1 lown1 sgnbx tap1 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=2 $ toward dn for a positive threshold
xbip1 dp mx1 lowp1 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=2 $ leg off when the bit is low
xbin1 dn mx1 lown1 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=2 $ leg off when the bit is low

* bit 2
xbfn2 mb2 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ first stage
xbfp2 mb2 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ first stage
xdrn2 mx2 mb2 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 m=2 $ 8 switch gates
xdrp2 mx2 mb2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 $ 8 switch gates
xsrc2 src2 dbias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=4 $ 3 uA a unit, long for matching
xclk2 tap2 clk src2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=4 $ current only while clk is high
xsip2 lowp2 sgnx tap2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=4 $ toward dp for a negative threshold
xsin2 lown2 sgnbx tap2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=4 $ toward dn for a positive threshold
xbip2 dp mx2 lowp2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=4 $ leg off when the bit is low
xbin2 dn mx2 lown2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=4 $ leg off when the bit is low

* bit 3
xbfn3 mb3 m3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ first stage
xbfp3 mb3 m3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ first stage
xdrn3 mx3 mb3 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 m=4 $ 16 switch gates
xdrp3 mx3 mb3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=4 $ 16 switch gates
xsrc3 src3 dbias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=8 $ 3 uA a unit, long for matching
xclk3 tap3 clk src3 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=8 $ current only while clk is high
xsip3 lowp3 sgnx tap3 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=8 $ toward dp for a negative threshold
xsin3 lown3 sgnbx tap3 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=8 $ toward dn for a positive threshold
xbip3 dp mx3 lowp3 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=8 $ leg off when the bit is low
xbin3 dn mx3 lown3 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=8 $ leg off when the bit is low

* bit 4
xbfn4 mb4 m4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ first stage
xbfp4 mb4 m4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ first stage
xdrn4 mx4 mb4 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 m=8 $ 32 switch gates
xdrp4 mx4 mb4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=8 $ 32 switch gates
xsrc4 src4 dbias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=16 $ 3 uA a unit, long for matching
xclk4 tap4 clk src4 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16 $ current only while clk is high
xsip4 lowp4 sgnx tap4 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16 $ toward dp for a negative threshold
xsin4 lown4 sgnbx tap4 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16 $ toward dn for a positive threshold
xbip4 dp mx4 lowp4 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16 $ leg off when the bit is low
xbin4 dn mx4 lown4 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=16 $ leg off when the bit is low

* bit 5
xbfn5 mb5 m5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ first stage
xbfp5 mb5 m5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ first stage
xdrn5 mx5 mb5 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 m=16 $ 64 switch gates
xdrp5 mx5 mb5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=16 $ 64 switch gates
xsrc5 src5 dbias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=32 $ 3 uA a unit, long for matching
xclk5 tap5 clk src5 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=32 $ current only while clk is high
xsip5 lowp5 sgnx tap5 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=32 $ toward dp for a negative threshold
xsin5 lown5 sgnbx tap5 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=32 $ toward dn for a positive threshold
xbip5 dp mx5 lowp5 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=32 $ leg off when the bit is low
xbin5 dn mx5 lown5 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=32 $ leg off when the bit is low

* bit 6
xbfn6 mb6 m6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ first stage
xbfp6 mb6 m6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ first stage
xdrn6 mx6 mb6 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 m=32 $ 128 switch gates
xdrp6 mx6 mb6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=32 $ 128 switch gates
xsrc6 src6 dbias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=64 $ 3 uA a unit, long for matching
xclk6 tap6 clk src6 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=64 $ current only while clk is high
xsip6 lowp6 sgnx tap6 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=64 $ toward dp for a negative threshold
xsin6 lown6 sgnbx tap6 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=64 $ toward dn for a positive threshold
xbip6 dp mx6 lowp6 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=64 $ leg off when the bit is low
xbin6 dn mx6 lown6 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=64 $ leg off when the bit is low

* wire loads
cdp dp vss 2f $ wire load estimate
cdn dn vss 2f $ wire load estimate
coutp outp vss 3f $ wire load estimate
coutn outn vss 3f $ wire load estimate
.ends slicer
