* Degenerated CTLE stage

.subckt ctle_stage inp inn outp outn nbias vdd vss
* nbias reference: the bias cell must force 50 uA into a diode-connected sg13_lv_nmos
* w=12u l=0.5u ng=2 m=1 with its source at vss. Each tail is m=11 of that device.

* load resistors
xrlp vdd outn vss rppd w=4u l=7.2u b=0 $ 485 ohm puts the output common mode at 0.95 V
xrln vdd outp vss rppd w=4u l=7.2u b=0 $ matched to xrlp

* input pair
xinp outn inp srcp vss sg13_lv_nmos w=28u l=0.13u ng=10 m=1 $ 5.3 mS, as wide as the 2.5 GHz output pole allows
xinn outp inn srcn vss sg13_lv_nmos w=28u l=0.13u ng=10 m=1 $ matched to xinp

* source degeneration
xrs srcp srcn vss rppd w=2u l=4.2u b=0 $ 580 ohm gives 6.5 dB of peaking
xcs srcp srcn cap_cmim w=28u l=28u $ 1.2 pF puts the zero at 250 MHz with xrs

* split tails
* The tail of the first stage has only 0.21 V at slow, so the unit is kept wide to stay in saturation.
xtailp srcp nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=2 m=11 $ 0.5 mA, one unit more than the ratio because the drain sits 0.2 V below the reference
xtailn srcn nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=2 m=11 $ matched to xtailp

* wire loads
cwop outp vss 10f $ wire load estimate, route to the next stage
cwon outn vss 10f $ wire load estimate, route to the next stage
cwsp srcp vss 2f $ wire load estimate
cwsn srcn vss 2f $ wire load estimate

.ends ctle_stage
