* Differential termination
.subckt term inp inn vdd vss

* Line termination
xrp inp tap vss rppd w=4u l=0.5u b=0  $ 50 ohm, of which 17 ohm is the two heads
xrn inn tap vss rppd w=4u l=0.5u b=0  $ 50 ohm, same as xrp

* Centre-tap divider
xrtop vdd tap vss rhigh w=1u l=5.8u b=0  $ 8.75 kohm, 0.35 V at 40 uA
xrbottom tap vss vss rhigh w=1u l=14.3u b=0  $ 21.25 kohm, 0.85 V at 40 uA

* Tap decoupling
* The tap is a virtual ground for the differential signal, so this capacitor only filters common-mode noise.
xctap tap vss cap_cmim w=45u l=45u  $ 3 pF

* wire loads
cwt tap vss 5f $ wire load estimate, tap to its decoupling

.ends term
