* Lane bias and DAC replica

.subckt bias iref nb1 nb2 dbias vdd vss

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
* The common mode follows the CTLE output, because xra carries a copy of a CTLE reference
* through rppd from the supply. The input difference is the bench's current across an rppd,
* about 120 mV, which rises at the slow corner where the slicer's pair is weaker.
xra rgp nb1 vss vss sg13_lv_nmos w=12u l=0.5u ng=2 m=1 $ copy of the stage 1 reference, 50 uA
xdv1 vdd rgp vss rppd w=0.5u l=3.74u b=0 $ 2.1 kohm puts the common mode near 0.95 V
xdv2 rgp rgn vss rppd w=0.5u l=9.07u b=0 $ 4.8 kohm sets the replica's input difference

* slicer input pair replica
* One third of the slicer's pair, split tails and source resistor, with the tail gates at the
* supply as the clock holds them during integration.
xrtp rsp vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ a third of the slicer's tail
xrtn rsn vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ matched to xrtp
xrrs rsp rsn vss rppd w=0.5u l=9.54u b=0 $ three times the slicer's source resistor
xrip rdp rgp rsp vss sg13_lv_nmos w=2u l=0.2u ng=1 m=1 $ one finger of the slicer's pair
xrin rdn rgn rsn vss sg13_lv_nmos w=2u l=0.2u ng=1 m=1 $ matched to xrip

* difference of the replica currents
* The PMOS devices run at low overdrive, so the replica's drains sit near 0.7 V, in saturation
* as the slicer's are while it integrates.
xpn rdn rdn vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 m=1 $ carries the low side
xpm rdp rdn vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 m=1 $ copies the low side into the high side
xpdf rdp rdp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=1 $ carries the difference at about the density of xpn
xpo dbias rdp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 m=16 $ sixteen copies of the difference, for a low output resistance

* reference of the DAC units
xr3 dbias dbias vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 m=304 $ 304 slicer DAC units set the step near 2.5 mV

* decoupling against kickback through the DAC gates
* Every decision kicks dbias through the selected units, and the average of those kicks moves
* dbias with the codes of all four slicers, which shifts the data slicers' trims. With 1.5 pF a
* 112-unit code moved dbias by 10 mV. 6 pF and a reference of 600 uA bring that to about 2.5 mV,
* and a full-scale code change settles with a time constant of about 3.5 ns at slow.
xc1 nb1 vss cap_cmim w=20u l=20u $ 0.6 pF
xc2 nb2 vss cap_cmim w=20u l=20u $ 0.6 pF
xc3 dbias vss cap_cmim w=64u l=64u $ 6 pF, see above

* wire loads
cw1 nb1 vss 20f $ wire load estimate
cw2 nb2 vss 20f $ wire load estimate
cw3 dbias vss 40f $ wire load estimate, four slicers
.ends bias
