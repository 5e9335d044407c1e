* StrongARM slicer with threshold DAC

.subckt slicer inp inn clk sgn m0 m1 m2 m3 m4 m5 m6 dbias q vdd vss
* Threshold is +magnitude*step with sgn = 0 and -magnitude*step with sgn = 1 (m6 is the MSB).
* dbias reference: the bias cell forces 24 uA into a diode-connected sg13_lv_nmos w=1u l=1u m=8
* with its source at vss. A DAC unit (w=1u l=0.5u) has twice that density, about 6 uA at low codes.

* clocked tail and input pair
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1 $ short integration, light clock load
xinp dp inp tail vss sg13_lv_nmos w=6u l=0.2u ng=3 m=1 $ 1.2 um2 a side keeps the pair near 5 mV sigma
xinn dn inn tail vss sg13_lv_nmos w=6u l=0.2u ng=3 m=1 $ matched to xinp

* cross-coupled latch
xlatn outn outp dp vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 $ regeneration
xlatp outp outn dn vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 $ matched to xlatn
xlpn outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ restores the losing output
xlpp outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ matched to xlpn

* precharge
xrst1 outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ resets outn within the 500 ps low phase
xrst2 outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ matched to xrst1
xrst3 dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ resets dp and the open DAC legs
xrst4 dn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ matched to xrst3

* output stage
* Buffer outn and outp by inverters, so that the latch state does not load them unequally.
xbsn setn outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ small load on outn
xbsp setn outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ small load on outn
xbrn rstn outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ matched to xbsn
xbrp rstn outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ matched to xbsp

* set-reset stage
* Each half-latch node is pulled down through its inverter and pulled up from the other side
* directly, so both edges of q take about the same time.
xsdn qb setn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ overrides the keeper
xsup qb outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ overrides the keeper
xrdn qh rstn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ matched to xsdn
xrup qh outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ matched to xsup
xkan qb qh vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 $ weak keeper
xkap qb qh vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 $ weak keeper
xkbn qh qb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 $ weak keeper
xkbp qh qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 $ weak keeper

* output buffer
xqn q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ one demux input and 10 fF of wire
xqp q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ balanced edges
xdn qdummy qh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ loads qh like qb
xdp qdummy qh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ loads qh like qb

* DAC source switch
* Every unit returns through this one clocked switch, so the DAC draws no current while clk is
* low. It is kept narrow on purpose. Its drop lowers the unit current as the code grows, which
* offsets part of the growth of the input-referred step at high codes.
xdsw dcom clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ narrow on purpose, see above

* sign buffers
xsgn1 sgnb sgn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ light load on the pin
xsgp1 sgnb sgn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ light load on the pin
xsgn2 sgnx sgnb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ static, drives the sign switch gates
xsgp2 sgnx sgnb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ static, drives the sign switch gates

* DAC legs
* Every bit is built from identical units (m = 2^k), switches included, so each leg turns on with
* the same dynamics. The bit switches sit next to dp and dn, so a bit that is low leaves the same
* off drain on both sides whatever sgn is, and codes +0 and -0 are identical. Current into dn
* raises the threshold.
* bit 0
xbfn0 mb0 m0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xbfp0 mb0 m0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xdrn0 mx0 mb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xdrp0 mx0 mb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xsrc0 tap0 dbias dcom vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 $ one unit
xsip0 lowp0 sgnx tap0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ toward dp, negative threshold
xsin0 lown0 sgnb tap0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ toward dn, positive threshold
xbip0 dp mx0 lowp0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ off when the bit is low
xbin0 dn mx0 lown0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ off when the bit is low

* bit 1
xbfn1 mb1 m1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xbfp1 mb1 m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xdrn1 mx1 mb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xdrp1 mx1 mb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xsrc1 tap1 dbias dcom vss sg13_lv_nmos w=1u l=0.5u ng=1 m=2 $ 2 units
xsip1 lowp1 sgnx tap1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 $ toward dp, negative threshold
xsin1 lown1 sgnb tap1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 $ toward dn, positive threshold
xbip1 dp mx1 lowp1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 $ off when the bit is low
xbin1 dn mx1 lown1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 $ off when the bit is low

* bit 2
xbfn2 mb2 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xbfp2 mb2 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xdrn2 mx2 mb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xdrp2 mx2 mb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xsrc2 tap2 dbias dcom vss sg13_lv_nmos w=1u l=0.5u ng=1 m=4 $ 4 units
xsip2 lowp2 sgnx tap2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 $ toward dp, negative threshold
xsin2 lown2 sgnb tap2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 $ toward dn, positive threshold
xbip2 dp mx2 lowp2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 $ off when the bit is low
xbin2 dn mx2 lown2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 $ off when the bit is low

* bit 3
xbfn3 mb3 m3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xbfp3 mb3 m3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xdrn3 mx3 mb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xdrp3 mx3 mb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xsrc3 tap3 dbias dcom vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8 $ 8 units
xsip3 lowp3 sgnx tap3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 $ toward dp, negative threshold
xsin3 lown3 sgnb tap3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 $ toward dn, positive threshold
xbip3 dp mx3 lowp3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 $ off when the bit is low
xbin3 dn mx3 lown3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 $ off when the bit is low

* bit 4
xbfn4 mb4 m4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xbfp4 mb4 m4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xdrn4 mx4 mb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xdrp4 mx4 mb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xsrc4 tap4 dbias dcom vss sg13_lv_nmos w=1u l=0.5u ng=1 m=16 $ 16 units
xsip4 lowp4 sgnx tap4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 $ toward dp, negative threshold
xsin4 lown4 sgnb tap4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 $ toward dn, positive threshold
xbip4 dp mx4 lowp4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 $ off when the bit is low
xbin4 dn mx4 lown4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 $ off when the bit is low

* bit 5
xbfn5 mb5 m5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xbfp5 mb5 m5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xdrn5 mx5 mb5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xdrp5 mx5 mb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xsrc5 tap5 dbias dcom vss sg13_lv_nmos w=1u l=0.5u ng=1 m=32 $ 32 units
xsip5 lowp5 sgnx tap5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 $ toward dp, negative threshold
xsin5 lown5 sgnb tap5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 $ toward dn, positive threshold
xbip5 dp mx5 lowp5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 $ off when the bit is low
xbin5 dn mx5 lown5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 $ off when the bit is low

* bit 6
xbfn6 mb6 m6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xbfp6 mb6 m6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xdrn6 mx6 mb6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xdrp6 mx6 mb6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xsrc6 tap6 dbias dcom vss sg13_lv_nmos w=1u l=0.5u ng=1 m=64 $ 64 units
xsip6 lowp6 sgnx tap6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64 $ toward dp, negative threshold
xsin6 lown6 sgnb tap6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64 $ toward dn, positive threshold
xbip6 dp mx6 lowp6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64 $ off when the bit is low
xbin6 dn mx6 lown6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64 $ off when the bit is low

* wire loads
cdp dp vss 2f $ wire load estimate
cdn dn vss 2f $ wire load estimate
coutp outp vss 3f $ wire load estimate
coutn outn vss 3f $ wire load estimate
.ends slicer
