* Double-tail slicer with threshold DAC

.subckt slicer inp inn clk sgn m0 m1 m2 m3 m4 m5 m6 dref q vdd vss

* integrating input stage
xtailp srcp clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 $ triode while clk is high, most of the degeneration
xtailn srcn clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 $ matched to xtailp
xrs srcp srcn vss rppd w=0.5u l=4u b=0 $ keeps the slope at 360 mV within 0.88 of zero at ss and -40 C
xinp dp inp srcp vss sg13_lv_nmos w=8u l=0.3u ng=2 m=1 $ 2.4 um2 a side, 3.6 mV sigma of the pair
xinn dn inn srcn vss sg13_lv_nmos w=8u l=0.3u ng=2 m=1 $ matched to xinp
xprep dp clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 $ carries the DAC current in reset with a few mV of drop
xpren dn clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 $ matched to xprep

* latch stage clock
xlckn clkl clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 $ turns the latch tail on before dp and dn reach its switches
xlckp clkl clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 $ turns the latch tail off within the low phase

* latch stage
xltail ltail clkl vdd vdd sg13_lv_pmos w=20u l=0.13u ng=1 m=1 $ little drop, the latch regenerates near weak inversion at ss and -40 C
xlpp outp outn ltail vdd sg13_lv_pmos w=7u l=0.13u ng=1 m=1 $ pulls the winner up once outp and outn split, wider lifts the outputs early and moves the DAC step
xlpn outn outp ltail vdd sg13_lv_pmos w=7u l=0.13u ng=1 m=1 $ matched to xlpp
xlnp outp outn vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1 $ small, its gate and drain load outp while it is still off
xlnn outn outp vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1 $ matched to xlnp
xlsp outp dp vss vss sg13_lv_nmos w=6u l=0.3u ng=2 m=1 $ 1.8 um2, holds outp until dp has integrated the input
xlsn outn dn vss vss sg13_lv_nmos w=6u l=0.3u ng=2 m=1 $ matched to xlsp

* output stage
* outp and outn each drive one inverter, so the stored bit never loads them unequally.
xbsn setn outp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 $ skewed for a fast falling setn
xbsp setn outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ weak, so setn trips low on the slow rise of outp
xbrn rstn outn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 $ matched to xbsn
xbrp rstn outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ matched to xbsp
xrin reset rstn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ light load on rstn, the longer path to q
xrip reset rstn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 $ skewed for a fast rising reset

* output driver and keeper
* Drive q from the decision itself and hold it with a weak keeper while both sides reset. A
* set-reset latch of nand gates added about 100 ps at typical.
xqp q setn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 $ one demultiplexer input, no wire load yet
xqn q reset vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 $ one demultiplexer input, no wire load yet
xkfn qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ keeper sense, light load on q
xkfp qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ keeper sense, light load on q
xkbn q qb vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 m=1 $ weak, the driver overrides it
xkbp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.4u ng=1 m=1 $ weak, the driver overrides it

* DAC bias
xbias dref dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=4 $ four units, so a unit carries a quarter of dref
xbcap dref vss cap_cmim w=30u l=30u $ 1.4 pF with the unit gates, takes the kicks before they reach the diode

* sign
xsgn sgnb sgn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static
xsgp sgnb sgn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ static

* DAC bits
* Each bit is two equal halves of 2^k units, and each half has a switch to dp and one to dn. With
* the bit at 0, half a goes to dp and half b to dn. With the bit at 1, both go to dn for sgn = 0
* and to dp for sgn = 1. The units conduct at every code, and the switches only cascode them.
* The switches and the inverters that drive their gates scale with the units, because dp and dn
* kick the switch gates, and a kick that is not the same for every unit bends the DAC law.

* bit 0
xsa0n1 sela0 m0 mida0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa0n2 mida0 sgnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa0p1 sela0 m0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa0p2 sela0 sgnb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xia0n adn0 sela0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ scales with the switches it drives
xia0p adn0 sela0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ scales with the switches it drives
xja0n adp0 adn0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ scales with the switches it drives
xja0p adp0 adn0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ scales with the switches it drives
xsb0n1 selb0 m0 midb0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb0n2 midb0 sgn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb0p1 selb0 m0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb0p2 selb0 sgn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xib0n bdp0 selb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ scales with the switches it drives
xib0p bdp0 selb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ scales with the switches it drives
xjb0n bdn0 bdp0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ scales with the switches it drives
xjb0p bdn0 bdp0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ scales with the switches it drives
xunit0a half0a dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=1 $ long for matching, W of 1 um for the width spread
xunit0b half0b dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=1 $ matched to xunit0a
xsteer0ap dp adp0 half0a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ cascode of one unit, below the others' density
xsteer0an dn adn0 half0a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ matched to xsteer0ap
xsteer0bp dp bdp0 half0b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ matched to xsteer0ap
xsteer0bn dn bdn0 half0b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ matched to xsteer0ap

* bit 1
xsa1n1 sela1 m1 mida1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa1n2 mida1 sgnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa1p1 sela1 m1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa1p2 sela1 sgnb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xia1n adn1 sela1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ scales with the switches it drives
xia1p adn1 sela1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ scales with the switches it drives
xja1n adp1 adn1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ scales with the switches it drives
xja1p adp1 adn1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ scales with the switches it drives
xsb1n1 selb1 m1 midb1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb1n2 midb1 sgn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb1p1 selb1 m1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb1p2 selb1 sgn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xib1n bdp1 selb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ scales with the switches it drives
xib1p bdp1 selb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ scales with the switches it drives
xjb1n bdn1 bdp1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ scales with the switches it drives
xjb1p bdn1 bdp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ scales with the switches it drives
xunit1a half1a dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=2 $ matched to xunit0a
xunit1b half1b dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=2 $ matched to xunit0a
xsteer1ap dp adp1 half1a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ cascode of 2 units, below the others' density
xsteer1an dn adn1 half1a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ matched to xsteer1ap
xsteer1bp dp bdp1 half1b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ matched to xsteer1ap
xsteer1bn dn bdn1 half1b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ matched to xsteer1ap

* bit 2
xsa2n1 sela2 m2 mida2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa2n2 mida2 sgnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa2p1 sela2 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa2p2 sela2 sgnb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xia2n adn2 sela2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ scales with the switches it drives
xia2p adn2 sela2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ scales with the switches it drives
xja2n adp2 adn2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ scales with the switches it drives
xja2p adp2 adn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ scales with the switches it drives
xsb2n1 selb2 m2 midb2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb2n2 midb2 sgn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb2p1 selb2 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb2p2 selb2 sgn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xib2n bdp2 selb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ scales with the switches it drives
xib2p bdp2 selb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ scales with the switches it drives
xjb2n bdn2 bdp2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ scales with the switches it drives
xjb2p bdn2 bdp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ scales with the switches it drives
xunit2a half2a dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=4 $ matched to xunit0a
xunit2b half2b dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=4 $ matched to xunit0a
xsteer2ap dp adp2 half2a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ cascode of 4 units
xsteer2an dn adn2 half2a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ matched to xsteer2ap
xsteer2bp dp bdp2 half2b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ matched to xsteer2ap
xsteer2bn dn bdn2 half2b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ matched to xsteer2ap

* bit 3
xsa3n1 sela3 m3 mida3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa3n2 mida3 sgnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa3p1 sela3 m3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa3p2 sela3 sgnb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xia3n adn3 sela3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 $ scales with the switches it drives
xia3p adn3 sela3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2 $ scales with the switches it drives
xja3n adp3 adn3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 $ scales with the switches it drives
xja3p adp3 adn3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2 $ scales with the switches it drives
xsb3n1 selb3 m3 midb3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb3n2 midb3 sgn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb3p1 selb3 m3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb3p2 selb3 sgn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xib3n bdp3 selb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 $ scales with the switches it drives
xib3p bdp3 selb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2 $ scales with the switches it drives
xjb3n bdn3 bdp3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 $ scales with the switches it drives
xjb3p bdn3 bdp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2 $ scales with the switches it drives
xunit3a half3a dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=8 $ matched to xunit0a
xunit3b half3b dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=8 $ matched to xunit0a
xsteer3ap dp adp3 half3a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 $ cascode of 8 units
xsteer3an dn adn3 half3a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 $ matched to xsteer3ap
xsteer3bp dp bdp3 half3b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 $ matched to xsteer3ap
xsteer3bn dn bdn3 half3b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 $ matched to xsteer3ap

* bit 4
xsa4n1 sela4 m4 mida4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa4n2 mida4 sgnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa4p1 sela4 m4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa4p2 sela4 sgnb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xia4n adn4 sela4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 $ scales with the switches it drives
xia4p adn4 sela4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4 $ scales with the switches it drives
xja4n adp4 adn4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 $ scales with the switches it drives
xja4p adp4 adn4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4 $ scales with the switches it drives
xsb4n1 selb4 m4 midb4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb4n2 midb4 sgn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb4p1 selb4 m4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb4p2 selb4 sgn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xib4n bdp4 selb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 $ scales with the switches it drives
xib4p bdp4 selb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4 $ scales with the switches it drives
xjb4n bdn4 bdp4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 $ scales with the switches it drives
xjb4p bdn4 bdp4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4 $ scales with the switches it drives
xunit4a half4a dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=16 $ matched to xunit0a
xunit4b half4b dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=16 $ matched to xunit0a
xsteer4ap dp adp4 half4a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 $ cascode of 16 units
xsteer4an dn adn4 half4a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 $ matched to xsteer4ap
xsteer4bp dp bdp4 half4b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 $ matched to xsteer4ap
xsteer4bn dn bdn4 half4b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 $ matched to xsteer4ap

* bit 5
xsa5n1 sela5 m5 mida5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa5n2 mida5 sgnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa5p1 sela5 m5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa5p2 sela5 sgnb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xia5n adn5 sela5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 $ scales with the switches it drives
xia5p adn5 sela5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=8 $ scales with the switches it drives
xja5n adp5 adn5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 $ scales with the switches it drives
xja5p adp5 adn5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=8 $ scales with the switches it drives
xsb5n1 selb5 m5 midb5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb5n2 midb5 sgn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb5p1 selb5 m5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb5p2 selb5 sgn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xib5n bdp5 selb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 $ scales with the switches it drives
xib5p bdp5 selb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=8 $ scales with the switches it drives
xjb5n bdn5 bdp5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 $ scales with the switches it drives
xjb5p bdn5 bdp5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=8 $ scales with the switches it drives
xunit5a_1 half5a dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=16 $ split so the width spread of each part averages
xunit5a_2 half5a dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=16 $ split so the width spread of each part averages
xunit5b_1 half5b dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=16 $ split so the width spread of each part averages
xunit5b_2 half5b dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=16 $ split so the width spread of each part averages
xsteer5ap dp adp5 half5a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 $ cascode of 32 units
xsteer5an dn adn5 half5a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 $ matched to xsteer5ap
xsteer5bp dp bdp5 half5b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 $ matched to xsteer5ap
xsteer5bn dn bdn5 half5b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 $ matched to xsteer5ap

* bit 6
xsa6n1 sela6 m6 mida6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa6n2 mida6 sgnb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa6p1 sela6 m6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsa6p2 sela6 sgnb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xia6n adn6 sela6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 $ scales with the switches it drives
xia6p adn6 sela6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 $ scales with the switches it drives
xja6n adp6 adn6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 $ scales with the switches it drives
xja6p adp6 adn6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 $ scales with the switches it drives
xsb6n1 selb6 m6 midb6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb6n2 midb6 sgn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb6p1 selb6 m6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xsb6p2 selb6 sgn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 $ static, minimum size
xib6n bdp6 selb6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 $ scales with the switches it drives
xib6p bdp6 selb6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 $ scales with the switches it drives
xjb6n bdn6 bdp6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 $ scales with the switches it drives
xjb6p bdn6 bdp6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16 $ scales with the switches it drives
xunit6a_1 half6a dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=16 $ split so the width spread of each part averages
xunit6a_2 half6a dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=16 $ split so the width spread of each part averages
xunit6a_3 half6a dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=16 $ split so the width spread of each part averages
xunit6a_4 half6a dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=16 $ split so the width spread of each part averages
xunit6b_1 half6b dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=16 $ split so the width spread of each part averages
xunit6b_2 half6b dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=16 $ split so the width spread of each part averages
xunit6b_3 half6b dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=16 $ split so the width spread of each part averages
xunit6b_4 half6b dref vss vss sg13_lv_nmos w=1u l=10u ng=1 m=16 $ split so the width spread of each part averages
xsteer6ap dp adp6 half6a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 $ cascode of 64 units
xsteer6an dn adn6 half6a vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 $ matched to xsteer6ap
xsteer6bp dp bdp6 half6b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 $ matched to xsteer6ap
xsteer6bn dn bdn6 half6b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 $ matched to xsteer6ap

* wire loads
cdp dp vss 3f $ wire load estimate
cdn dn vss 3f $ wire load estimate
coutp outp vss 3f $ wire load estimate
coutn outn vss 3f $ wire load estimate
.ends slicer
