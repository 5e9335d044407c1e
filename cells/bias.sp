* Lane bias and DAC references

.subckt bias iref nb1 nb2 dref0 dref1 dref2 dref3 vdd vss

* input mirror
xin iref iref vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 $ takes the bench's 50 uA
xsink rgn iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 $ 25 uA through the replica's input resistor

* references the CTLE tails mirror from
* Each reference current is the supply less a gate voltage across an rppd, so the tail current
* falls with the supply and with the load resistors, which are rppd too. This holds the CTLE
* output common mode between 0.90 and 1.0 V over the corners.
xrf1 vdd nb1 vss rppd w=0.5u l=34u b=0 $ 17.6 kohm gives 47 uA at typical
xrf2 vdd nb2 vss rppd w=0.5u l=34u b=0 $ matched to xrf1
xr1 nb1 nb1 vss vss sg13_lv_nmos w=12u l=0.5u ng=2 m=1 $ reference of the CTLE tails, stage 1
xr2 nb2 nb2 vss vss sg13_lv_nmos w=12u l=0.5u ng=2 m=1 $ reference of the CTLE tails, stage 2

* replica gate voltages
* The common mode follows the CTLE output, because xra carries a quarter of a CTLE reference
* through four times the CTLE's load resistance from the supply.
xra rgp nb1 vss vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1 $ a quarter of the stage 1 reference
xdv1 vdd rgp vss rppd w=0.5u l=15u b=0 $ 8.4 kohm puts the common mode near 0.95 V
xdv2 rgp rgn vss rppd w=0.5u l=3.1u b=0 $ 1.6 kohm sets a 40 mV replica input

* slicer input stage replica
* Three sixteenths of the slicer's input stage, with the tail gates at the supply as the clock
* holds them while it integrates.
xrtp rsp vdd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ three sixteenths of the slicer's tail
xrtn rsn vdd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ matched to xrtp
xrrs rsp rsn vss rppd w=0.5u l=21.3u b=0 $ sixteen thirds of the slicer's source resistor
xrip rdp rgp rsp vss sg13_lv_nmos w=1.5u l=0.3u ng=1 m=1 $ three sixteenths of the slicer's pair
xrin rdn rgn rsn vss sg13_lv_nmos w=1.5u l=0.3u ng=1 m=1 $ matched to xrip

* difference of the replica currents
* The loads hold the replica drains near 0.75 V, where the slicer's drains are while it
* integrates.
xpn rdn rdn vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 m=1 $ carries the low side
xpm rdp rdn vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 m=1 $ copies the low side into the high side
xpdf rdp rdp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=12 $ carries the difference, sized for the largest step at slow
xpo0 dref0 rdp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=2 $ a sixth of the difference, one slicer
xpo1 dref1 rdp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=2 $ matched to xpo0
xpo2 dref2 rdp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=2 $ matched to xpo0
xpo3 dref3 rdp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=2 $ matched to xpo0

* decoupling
xc1 nb1 vss cap_cmim w=20u l=20u $ 0.6 pF
xc2 nb2 vss cap_cmim w=20u l=20u $ 0.6 pF
xc3 rdp vdd cap_cmim w=20u l=20u $ holds the mirror gates against the slicers' diode kicks

* wire loads
cw1 nb1 vss 20f $ wire load estimate
cw2 nb2 vss 20f $ wire load estimate
cw3 dref0 vss 10f $ wire load estimate, one slicer
cw4 dref1 vss 10f $ wire load estimate, one slicer
cw5 dref2 vss 10f $ wire load estimate, one slicer
cw6 dref3 vss 10f $ wire load estimate, one slicer
.ends bias
