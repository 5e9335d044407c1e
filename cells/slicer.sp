* StrongARM slicer with threshold DAC

.subckt slicer inp inn clk sgn m0 m1 m2 m3 m4 m5 m6 dbias q vdd vss
* Threshold is +magnitude*step with sgn = 0 and -magnitude*step with sgn = 1 (m6 is the MSB).
* dbias comes from the bias cell's replica of this input pair, so a DAC unit carries a fixed
* fraction of the pair's transconductance times a fixed voltage, and the step tracks gm.

* split clocked tails and degenerated input pair
* The replica in the bias cell copies these five devices at one third scale.
xtailp srcp clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 $ triode during integration, part of the degeneration
xtailn srcn clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 $ matched to xtailp
xrs srcp srcn vss rppd w=0.5u l=3u b=0 $ linear to +-380 mV at slow
xinp dp inp srcp vss sg13_lv_nmos w=6u l=0.2u ng=3 m=1 $ 1.2 um2 a side keeps the pair near 5 mV sigma
xinn dn inn srcn vss sg13_lv_nmos w=6u l=0.2u ng=3 m=1 $ matched to xinp

* cross-coupled latch
xlatn outn outp dp vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 $ regeneration
xlatp outp outn dn vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 $ matched to xlatn
xlpn outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ restores the losing output
xlpp outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ matched to xlpn

* precharge
xrst1 outn clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ resets outn within the 500 ps low phase
xrst2 outp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ matched to xrst1
xrst3 dp clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ resets dp and the DAC drains on it
xrst4 dn clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ matched to xrst3

* output stage
* Buffer outn and outp by inverters, so that the latch state does not load them unequally.
xbsn setn outn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ small load on outn
xbsp setn outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ small load on outn
xbrn rstn outp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ matched to xbsn
xbrp rstn outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ matched to xbsp

* set-reset stage
* Both edges of each half-latch node are driven from the inverters, never from outn and outp
* directly, so the stored bit does not load the StrongARM outputs unequally and leave a memory.
xbpn outpd rstn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ restores outp for the pull-up
xbpp outpd rstn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ restores outp for the pull-up
xbnn outnd setn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ matched to xbpn
xbnp outnd setn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ matched to xbpp
xsdn qb setn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ overrides the keeper
xsup qb outpd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ overrides the keeper
xrdn qh rstn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ matched to xsdn
xrup qh outnd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ matched to xsup
xkan qb qh vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 $ weak keeper
xkap qb qh vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 $ weak keeper
xkbn qh qb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 $ weak keeper
xkbp qh qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 $ weak keeper

* output buffer
xqn q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ one demux input and 10 fF of wire
xqp q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ balanced edges
xdn qdummy qh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ loads qh like qb
xdp qdummy qh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ loads qh like qb

* sign buffers
xsgn1 sgnb sgn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ light load on the pin
xsgp1 sgnb sgn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ light load on the pin
xsgn2 sgnx sgnb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ static
xsgp2 sgnx sgnb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ static

* DAC legs
* Every bit is built from identical units (m = 2^k), switches included. A unit is a pair of
* current sources with their drains on dp and dn at every code, so the DAC loads both sides
* equally whatever the code. The bit and sign connect one bank's gates to dbias and ground the
* other's, so no source node is left floating to carry charge from one decision to the next.
* One clocked switch a unit returns the current, so the DAC draws current only while clk is
* high and no device that all units share carries a code-dependent current. With the magnitude
* at zero every gate is grounded, so codes +0 and -0 are identical. Current from dn raises the
* threshold.
* A bank's pass and ground switches are driven by a cross-coupled nor pair, so one is off before
* the other turns on. Driven from one inverter they overlapped for 700 ps at a code change and
* pulled dbias down by 230 mV.
* bit 0
xbfn0 mb0 m0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xbfp0 mb0 m0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xenn0a enn0 mb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn0b enn0 sgnx vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn0c ennm0 mb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn0d enn0 sgnx ennm0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenp0a enp0 mb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp0b enp0 sgnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp0c enpm0 mb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp0d enp0 sgnb enpm0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xpgn0 gn0 psn0 dbias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ gate pass, one a unit so every bank recovers alike
xpgp0 gp0 psp0 dbias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ gate pass, one a unit so every bank recovers alike
xinn0a ennb0 enn0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xinn0b ennb0 enn0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xinp0a enpb0 enp0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xinp0b enpb0 enp0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xgdn0 gn0 gsn0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ grounds the idle bank, one a unit so both banks hold alike
xpdn0a psn0 ennb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ pass drive, nor of the request's inverse and the ground drive
xpdn0b psn0 gsn0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdn0c pdmn0 ennb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdn0d psn0 gsn0 pdmn0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the ground drive is low
xggn0a gsn0 enn0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ ground drive, nor of the request and the pass drive
xggn0b gsn0 psn0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggn0c ggmn0 enn0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggn0d gsn0 psn0 ggmn0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the pass drive is low
xgdp0 gp0 gsp0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ grounds the idle bank, one a unit so both banks hold alike
xpdp0a psp0 enpb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ pass drive, nor of the request's inverse and the ground drive
xpdp0b psp0 gsp0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdp0c pdmp0 enpb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdp0d psp0 gsp0 pdmp0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the ground drive is low
xggp0a gsp0 enp0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ ground drive, nor of the request and the pass drive
xggp0b gsp0 psp0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggp0c ggmp0 enp0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggp0d gsp0 psp0 ggmp0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the pass drive is low
xsrn0 dn gn0 dsrc0 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1 $ one unit toward dn
xsrp0 dp gp0 dsrc0 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=1 $ one unit toward dp
xclk0 dsrc0 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ one clocked switch a unit

* bit 1
xbfn1 mb1 m1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xbfp1 mb1 m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xenn1a enn1 mb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn1b enn1 sgnx vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn1c ennm1 mb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn1d enn1 sgnx ennm1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenp1a enp1 mb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp1b enp1 sgnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp1c enpm1 mb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp1d enp1 sgnb enpm1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xpgn1 gn1 psn1 dbias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 $ gate pass, one a unit so every bank recovers alike
xpgp1 gp1 psp1 dbias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 $ gate pass, one a unit so every bank recovers alike
xinn1a ennb1 enn1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xinn1b ennb1 enn1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xinp1a enpb1 enp1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xinp1b enpb1 enp1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xgdn1 gn1 gsn1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 $ grounds the idle bank, one a unit so both banks hold alike
xpdn1a psn1 ennb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ pass drive, nor of the request's inverse and the ground drive
xpdn1b psn1 gsn1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdn1c pdmn1 ennb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdn1d psn1 gsn1 pdmn1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the ground drive is low
xggn1a gsn1 enn1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ ground drive, nor of the request and the pass drive
xggn1b gsn1 psn1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggn1c ggmn1 enn1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggn1d gsn1 psn1 ggmn1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the pass drive is low
xgdp1 gp1 gsp1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 $ grounds the idle bank, one a unit so both banks hold alike
xpdp1a psp1 enpb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ pass drive, nor of the request's inverse and the ground drive
xpdp1b psp1 gsp1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdp1c pdmp1 enpb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdp1d psp1 gsp1 pdmp1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the ground drive is low
xggp1a gsp1 enp1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ ground drive, nor of the request and the pass drive
xggp1b gsp1 psp1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggp1c ggmp1 enp1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggp1d gsp1 psp1 ggmp1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the pass drive is low
xsrn1 dn gn1 dsrc1 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=2 $ 2 units toward dn
xsrp1 dp gp1 dsrc1 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=2 $ 2 units toward dp
xclk1 dsrc1 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 $ one clocked switch a unit

* bit 2
xbfn2 mb2 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xbfp2 mb2 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xenn2a enn2 mb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn2b enn2 sgnx vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn2c ennm2 mb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn2d enn2 sgnx ennm2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenp2a enp2 mb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp2b enp2 sgnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp2c enpm2 mb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp2d enp2 sgnb enpm2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xpgn2 gn2 psn2 dbias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 $ gate pass, one a unit so every bank recovers alike
xpgp2 gp2 psp2 dbias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 $ gate pass, one a unit so every bank recovers alike
xinn2a ennb2 enn2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xinn2b ennb2 enn2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xinp2a enpb2 enp2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xinp2b enpb2 enp2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xgdn2 gn2 gsn2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 $ grounds the idle bank, one a unit so both banks hold alike
xpdn2a psn2 ennb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ pass drive, nor of the request's inverse and the ground drive
xpdn2b psn2 gsn2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdn2c pdmn2 ennb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdn2d psn2 gsn2 pdmn2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the ground drive is low
xggn2a gsn2 enn2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ ground drive, nor of the request and the pass drive
xggn2b gsn2 psn2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggn2c ggmn2 enn2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggn2d gsn2 psn2 ggmn2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the pass drive is low
xgdp2 gp2 gsp2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 $ grounds the idle bank, one a unit so both banks hold alike
xpdp2a psp2 enpb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ pass drive, nor of the request's inverse and the ground drive
xpdp2b psp2 gsp2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdp2c pdmp2 enpb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdp2d psp2 gsp2 pdmp2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the ground drive is low
xggp2a gsp2 enp2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ ground drive, nor of the request and the pass drive
xggp2b gsp2 psp2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggp2c ggmp2 enp2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggp2d gsp2 psp2 ggmp2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the pass drive is low
xsrn2 dn gn2 dsrc2 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=4 $ 4 units toward dn
xsrp2 dp gp2 dsrc2 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=4 $ 4 units toward dp
xclk2 dsrc2 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 $ one clocked switch a unit

* bit 3
xbfn3 mb3 m3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xbfp3 mb3 m3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xenn3a enn3 mb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn3b enn3 sgnx vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn3c ennm3 mb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn3d enn3 sgnx ennm3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenp3a enp3 mb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp3b enp3 sgnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp3c enpm3 mb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp3d enp3 sgnb enpm3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xpgn3 gn3 psn3 dbias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 $ gate pass, one a unit so every bank recovers alike
xpgp3 gp3 psp3 dbias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 $ gate pass, one a unit so every bank recovers alike
xinn3a ennb3 enn3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xinn3b ennb3 enn3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xinp3a enpb3 enp3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xinp3b enpb3 enp3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xgdn3 gn3 gsn3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 $ grounds the idle bank, one a unit so both banks hold alike
xpdn3a psn3 ennb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ pass drive, nor of the request's inverse and the ground drive
xpdn3b psn3 gsn3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdn3c pdmn3 ennb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdn3d psn3 gsn3 pdmn3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the ground drive is low
xggn3a gsn3 enn3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ ground drive, nor of the request and the pass drive
xggn3b gsn3 psn3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggn3c ggmn3 enn3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggn3d gsn3 psn3 ggmn3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the pass drive is low
xgdp3 gp3 gsp3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 $ grounds the idle bank, one a unit so both banks hold alike
xpdp3a psp3 enpb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ pass drive, nor of the request's inverse and the ground drive
xpdp3b psp3 gsp3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdp3c pdmp3 enpb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdp3d psp3 gsp3 pdmp3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the ground drive is low
xggp3a gsp3 enp3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ ground drive, nor of the request and the pass drive
xggp3b gsp3 psp3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggp3c ggmp3 enp3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggp3d gsp3 psp3 ggmp3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ rises only once the pass drive is low
xsrn3 dn gn3 dsrc3 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=8 $ 8 units toward dn
xsrp3 dp gp3 dsrc3 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=8 $ 8 units toward dp
xclk3 dsrc3 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 $ one clocked switch a unit

* bit 4
xbfn4 mb4 m4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xbfp4 mb4 m4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xenn4a enn4 mb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn4b enn4 sgnx vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn4c ennm4 mb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn4d enn4 sgnx ennm4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenp4a enp4 mb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp4b enp4 sgnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp4c enpm4 mb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp4d enp4 sgnb enpm4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xpgn4 gn4 psn4 dbias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 $ gate pass, one a unit so every bank recovers alike
xpgp4 gp4 psp4 dbias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 $ gate pass, one a unit so every bank recovers alike
xinn4a ennb4 enn4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xinn4b ennb4 enn4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xinp4a enpb4 enp4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xinp4b enpb4 enp4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xgdn4 gn4 gsn4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 $ grounds the idle bank, one a unit so both banks hold alike
xpdn4a psn4 ennb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ pass drive, nor of the request's inverse and the ground drive
xpdn4b psn4 gsn4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdn4c pdmn4 ennb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdn4d psn4 gsn4 pdmn4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ rises only once the ground drive is low
xggn4a gsn4 enn4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ ground drive, nor of the request and the pass drive
xggn4b gsn4 psn4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggn4c ggmn4 enn4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggn4d gsn4 psn4 ggmn4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ rises only once the pass drive is low
xgdp4 gp4 gsp4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 $ grounds the idle bank, one a unit so both banks hold alike
xpdp4a psp4 enpb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ pass drive, nor of the request's inverse and the ground drive
xpdp4b psp4 gsp4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdp4c pdmp4 enpb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdp4d psp4 gsp4 pdmp4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ rises only once the ground drive is low
xggp4a gsp4 enp4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ ground drive, nor of the request and the pass drive
xggp4b gsp4 psp4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggp4c ggmp4 enp4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggp4d gsp4 psp4 ggmp4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ rises only once the pass drive is low
xsrn4 dn gn4 dsrc4 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=16 $ 16 units toward dn
xsrp4 dp gp4 dsrc4 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=16 $ 16 units toward dp
xclk4 dsrc4 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 $ one clocked switch a unit

* bit 5
xbfn5 mb5 m5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xbfp5 mb5 m5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xenn5a enn5 mb5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn5b enn5 sgnx vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn5c ennm5 mb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn5d enn5 sgnx ennm5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenp5a enp5 mb5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp5b enp5 sgnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp5c enpm5 mb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp5d enp5 sgnb enpm5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xpgn5 gn5 psn5 dbias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 $ gate pass, one a unit so every bank recovers alike
xpgp5 gp5 psp5 dbias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 $ gate pass, one a unit so every bank recovers alike
xinn5a ennb5 enn5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xinn5b ennb5 enn5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xinp5a enpb5 enp5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xinp5b enpb5 enp5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xgdn5 gn5 gsn5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 $ grounds the idle bank, one a unit so both banks hold alike
xpdn5a psn5 ennb5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ pass drive, nor of the request's inverse and the ground drive
xpdn5b psn5 gsn5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdn5c pdmn5 ennb5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdn5d psn5 gsn5 pdmn5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ rises only once the ground drive is low
xggn5a gsn5 enn5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ ground drive, nor of the request and the pass drive
xggn5b gsn5 psn5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggn5c ggmn5 enn5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggn5d gsn5 psn5 ggmn5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ rises only once the pass drive is low
xgdp5 gp5 gsp5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 $ grounds the idle bank, one a unit so both banks hold alike
xpdp5a psp5 enpb5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ pass drive, nor of the request's inverse and the ground drive
xpdp5b psp5 gsp5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdp5c pdmp5 enpb5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdp5d psp5 gsp5 pdmp5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ rises only once the ground drive is low
xggp5a gsp5 enp5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ ground drive, nor of the request and the pass drive
xggp5b gsp5 psp5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggp5c ggmp5 enp5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggp5d gsp5 psp5 ggmp5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ rises only once the pass drive is low
xsrn5 dn gn5 dsrc5 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=32 $ 32 units toward dn
xsrp5 dp gp5 dsrc5 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=32 $ 32 units toward dp
xclk5 dsrc5 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32 $ one clocked switch a unit

* bit 6
xbfn6 mb6 m6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xbfp6 mb6 m6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xenn6a enn6 mb6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn6b enn6 sgnx vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn6c ennm6 mb6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenn6d enn6 sgnx ennm6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgn, static
xenp6a enp6 mb6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp6b enp6 sgnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp6c enpm6 mb6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xenp6d enp6 sgnb enpm6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ nor of mb and sgnb, static
xpgn6 gn6 psn6 dbias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64 $ gate pass, one a unit so every bank recovers alike
xpgp6 gp6 psp6 dbias vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64 $ gate pass, one a unit so every bank recovers alike
xinn6a ennb6 enn6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xinn6b ennb6 enn6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xinp6a enpb6 enp6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xinp6b enpb6 enp6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static, minimum size
xgdn6 gn6 gsn6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64 $ grounds the idle bank, one a unit so both banks hold alike
xpdn6a psn6 ennb6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ pass drive, nor of the request's inverse and the ground drive
xpdn6b psn6 gsn6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdn6c pdmn6 ennb6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdn6d psn6 gsn6 pdmn6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ rises only once the ground drive is low
xggn6a gsn6 enn6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ ground drive, nor of the request and the pass drive
xggn6b gsn6 psn6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggn6c ggmn6 enn6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggn6d gsn6 psn6 ggmn6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ rises only once the pass drive is low
xgdp6 gp6 gsp6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64 $ grounds the idle bank, one a unit so both banks hold alike
xpdp6a psp6 enpb6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ pass drive, nor of the request's inverse and the ground drive
xpdp6b psp6 gsp6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdp6c pdmp6 enpb6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ sized for the bank's gates
xpdp6d psp6 gsp6 pdmp6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ rises only once the ground drive is low
xggp6a gsp6 enp6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ ground drive, nor of the request and the pass drive
xggp6b gsp6 psp6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggp6c ggmp6 enp6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ sized for the bank's gates
xggp6d gsp6 psp6 ggmp6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ rises only once the pass drive is low
xsrn6 dn gn6 dsrc6 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=64 $ 64 units toward dn
xsrp6 dp gp6 dsrc6 vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=64 $ 64 units toward dp
xclk6 dsrc6 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=64 $ one clocked switch a unit

* wire loads
cdp dp vss 2f $ wire load estimate
cdn dn vss 2f $ wire load estimate
coutp outp vss 3f $ wire load estimate
coutn outn vss 3f $ wire load estimate
.ends slicer
